# bias: temperature drift of the tail and DAC currents

The first core was a beta multiplier of one flavour with a 1:4 pair, which put n·VT·ln 4 across the switched capacitor. That voltage is proportional to absolute temperature, so the tail current followed it: at ss it was 8.62 µA at -40 °C and 12.01 µA at 125 °C, and at ff 6.66 µA at -40 °C and 10.72 µA at 125 °C (bias bench, 0.665 V at the crossings).

The pair is now an rvt diode of 24 fins and an slvt device of 18 fins. The two flavours differ in gate work function, so the voltage left across the switched capacitor is the threshold step between them, about 118 mV, which holds over temperature and process. The pair runs in weak inversion so that the step does not depend on the current it carries, and the fin ratio cancels the slvt's higher mobility. The tail current then follows cap_scale alone.

| Corner | Temperature | Supply | ibias_tail | ibias_dac |
|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 10.02 µA | 10.13 µA |
| ss | 125 °C | 0.665 V | 11.47 µA | 11.84 µA |
| ss | -40 °C | 0.665 V | 11.48 µA | 11.65 µA |
| ff | -40 °C | 0.735 V | 8.24 µA | 8.27 µA |
| ff | 125 °C | 0.665 V | 8.24 µA | 8.35 µA |

At tt the tail current is 10.00 µA at -40 °C and 10.16 µA at 125 °C. It moves by 0.2% between the two ss runs and by under 0.1% between the two ff runs, which differ in supply as well as temperature. Divided by cap_scale it is 9.56 µA at ss, 10.02 µA at tt and 10.29 µA at ff. Between the two crossings, which share the supply, the swing on the switched capacitors is 119.9 mV at ss and -40 °C against 123.8 mV at ff and 125 °C, and the output mirror adds the rest: at ss and cold its diode sits at 0.42 V while the tail's load leaves the output device 0.29 V, and at ff and hot the two are 0.31 V and 0.38 V. Both residues lower the ring's current at ss and cold and raise it at ff and hot, by 4.3% and 3.0% against 10 µA times cap_scale, the direction that eats into the band plan's margin at both crossing rows. The DAC output moves by 1 to 1.6% between the same runs, more than the tail output, because its 100-fin diode sits lower and its mirror device sees a larger drain voltage.

The switches were doubled to eight fins. With four fins the capacitors charged to 3% short of src at ss, which lowered the current there.

The supply still moves the tail current, through the drain voltages of the pair and of the mirrors: from 0.665 to 0.735 V it rises by 3.5% at ss and -40 °C and by 2.5% at ff and 125 °C. The first core moved by 12.9% and 6.9% at the same points.

Fixed: the core's pair is an rvt diode of 24 fins and an slvt device of 18 fins, whose threshold step sets the current.
