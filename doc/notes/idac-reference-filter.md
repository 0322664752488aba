# idac: RC filter on the reference gate

The DAC's current sources take their gate straight from the reference diode, which carries the bias block's 10 µA. A filter was tried between the diode and the gates, of the kind planned for the tail's base mirror: 4 MΩ in series and 1 pF to vss, a corner near 40 kHz, with an lvt switch of 8 fins across the resistor. The switch was driven by an inverter on a 1 MΩ and 145 fF timer from the supply, so that it opened about 100 ns after power-up (99.8 ns at tt in the scratch deck build/scratch/filt).

## Sizing

In weak inversion the reference diode has a gm of about 0.28 mS at 10 µA, and its noise current is close to the shot noise of 10 µA. Above the corner the filter leaves the resistor's own noise current across the capacitor, so the resistor must be large for the filter to help near the loop bandwidth. With 1 pF, the resistor's share at 5 MHz equals the bare diode's at about 500 kΩ and falls to about a third at 4 MΩ. A larger capacitor would help more, but the bias's 10 µA must charge it through the bypass, and by estimate 1 pF already takes some 30 ns at start-up.

## Result

In the idac bench at tt (run h-dac-tt-1) the full-scale current fell to 10.17 times the bias, against 10.43 without the filter (run h-dac-tt-2, same bench). The bias is still rising when the bypass opens, and the filter then holds the gate for microseconds. In the scratch deck with every code line high from the start, the gate stayed 0.18 mV under the diode at 190 ns, about 0.5% of the current, and the rest of the 2.5% was not traced. The mean current of the dithered carries lay 1.83 LSB (504 and 520) and 1.91 LSB (511 and 512) below the mean of the held codes, against 1.76 and 1.83 LSB without the filter, so the filter adds little to that error, which belongs to the DAC itself (see the note idac: dithered carry).

A filter of this kind needs a bypass that opens only after the bias has settled to well under an LSB, or a bias that settles sooner, and a capacitor large against the current sources' drain coupling, which the 10 µA of the bias must then charge at start-up. The filter was taken out of the IP, and the DAC's gate is fed from the diode as before.

Status: open (pending idac-reference-filter)
