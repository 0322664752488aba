# idac: bench load far below the tail's input

The bench loaded the DAC with one 8-fin rvt diode. At full scale that diode held the output at 0.18 V at tt and 0.10 V at ss, while the tail's own input, a 200-fin lvt diode carrying the base current as well, sits between 0.36 V and 0.41 V over the code range at every corner. The old DAC's full scale was compressed by the low output (ratio to the bias 9.80 at tt, 8.77 at ss), and a DAC with a cascode or strong-inversion cells cannot work at 0.10 V at all.

The bench now loads the DAC with the tail's input: the lvt diode of 200 fins and the 205-fin base mirror fed from the bias block's tail output. The old DAC then gives a full-scale ratio of 10.43, 10.40 and 10.53 at tt, ss and ff (runs oldload-tt, oldload-ss, oldload-ff). The trim pair of the tail is left out, which puts the output a few mV lower than in the tail.

Status: fixed
