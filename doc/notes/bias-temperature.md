# bias: temperature drift of the tail and DAC currents

The first core was a beta multiplier of one flavour with a 1:4 pair, which put n·VT·ln 4 across the switched capacitor. That voltage is proportional to absolute temperature, so the tail current followed it: at ss it was 8.62 µA at -40 °C and 12.01 µA at 125 °C, and at ff 6.66 µA at -40 °C and 10.72 µA at 125 °C (bias bench, 0.665 V at the crossings).

The pair is now an rvt diode of 24 fins and an slvt device of 18 fins. The two flavours differ in gate work function, so the voltage left across the switched capacitor is the threshold step between them, about 118 mV, which holds over temperature and process. The pair runs in weak inversion so that the step does not depend on the current it carries, and the fin ratio cancels the slvt's higher mobility. The tail current then follows cap_scale alone.

| Corner | Temperature | Supply | ibias_tail | ibias_dac |
|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 10.01 µA | 10.13 µA |
| ss | 125 °C | 0.665 V | 11.46 µA | 11.83 µA |
| ss | -40 °C | 0.665 V | 11.48 µA | 11.65 µA |
| ff | -40 °C | 0.735 V | 8.23 µA | 8.27 µA |
| ff | 125 °C | 0.665 V | 8.23 µA | 8.35 µA |

The tail current moves by 0.2% between the two ss runs and by under 0.1% between the two ff runs, which differ in supply as well as temperature. Divided by cap_scale it is 9.55 µA at ss, 10.01 µA at tt and 10.29 µA at ff; the rest of the process spread is the step's small dependence on current density and supply. The DAC output moves by 1 to 1.6% between the same runs, more than the tail output, because its 100-fin diode sits lower and its mirror device sees a larger drain voltage.

The switches were doubled to eight fins. With four fins the capacitors charged to 3% short of src at ss, which lowered the current there.
