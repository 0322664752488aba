# bias: ripple at ff and settling at ss

The two switched capacitors alternate, so the tail current ripples at 500 MHz. The ripple filter is a three-section RC ladder between pb and the output mirror gates. With ideal capacitors its time constant followed res_scale times cap_scale, 0.64 of nominal at ff and 1.44 at ss, so a ladder long enough for the ripple at ff was too slow at ss. The tail ripple was 378 ppm peak to peak at ff, and the tail current settled within 1% in 109.5 ns at ss. Earlier attempts: a four-section ladder with 0.5 pF on pb gave 134 ppm at ff and 151 ns at ss, and switches of two fins left the capacitors partly charged at ss.

This is fixed. The ladder's capacitors are now slvt PMOS gates of 560 fins at 200 nm, each 0.2 pF at tt, held in inversion against vdd. Gate oxide capacitance is 1.33 times its tt value at ff and 0.79 times at ss, so the ladder is slowest where the ripple is largest and fastest where settling is longest. With 10 kΩ sections this gave 84 ppm and 88 ns at ff. The capacitor on pb was then doubled to 0.6 pF, which halved the ripple at ff, and the sections were cut to 8.5 kΩ to buy back settling time.

| Corner | Temperature | Supply | Ripple | Settling |
|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 40 ppm | 60 ns |
| ss | 125 °C | 0.665 V | 17 ppm | 69 ns |
| ss | -40 °C | 0.665 V | 44 ppm | 45 ns |
| ff | -40 °C | 0.735 V | 67 ppm | 77 ns |
| ff | 125 °C | 0.665 V | 39 ppm | 38 ns |

Ripple is peak to peak over 300 to 400 ns as a share of the mean, and settling is the last excursion outside 1% of the final mean; the rows bias_ripple and bias_settle hold them to 100 ppm and 100 ns. Settling is slowest at ff and cold, where the hold capacitor against the switched capacitor's resistance is 36 ns, and where the output mirror turns each millivolt on its gates into about 2% of current, so the last millivolt of the core's approach is what the 1% test sees. A hold capacitor of 2 pF was tried to speed that mode, and the ff run stopped on the bench's time-step trap at the first reference edges (bias-timestep), so it stays at 3 pF.

The ladder's gates were then turned into nmos devices with source, drain and body at vss, because a pmos with its channel at vdd started every loop deck under uic with its inner nodes at zero and kicked the mirror gates (the ring of the preset sweep did not oscillate). Plain capacitors of 0.2 pF times cap_scale were tried first and rippled 318.6 ppm at ff, since the gate capacitance at ff is larger than 0.16 pF. With the nmos ladder the bias bench reads 59.7, 34.7 and 76.3 ppm and settles in 48.1, 84.7 and 74.4 ns at tt, ss and ff (bias bench, runs main-bias2-tt, -ss and -ff, the same in the full `signoff run` of that commit). Fixed at tt, ss and ff; the two crossing points were not run again with the nmos ladder.
