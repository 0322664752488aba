# bias: ripple at the corners and crossings

The two switched capacitors alternate, so the core draws its charge at 500 MHz and the tail current ripples at that frequency. The ripple is removed in two places. The capacitor on pb (1.2 pF times cap_scale, to vdd) takes most of it at the core, and a three-section RC ladder between pb and the output mirror gates takes the rest.

| Section | Resistor | Capacitor | Value at tt |
|---|---|---|---|
| pb to pf1 | 4 kΩ × res_scale | nmos slvt, l=200n, 1120 fins | 0.4 pF |
| pf1 to pf2 | 10 kΩ × res_scale | nmos slvt, l=200n, 560 fins | 0.2 pF |
| pf2 to pf | 12 kΩ × res_scale | nmos slvt, l=200n, 560 fins | 0.2 pF |

The ladder's capacitors are gates with source, drain and body at vss. Their oxide follows the process (1.33 times its tt value at ff and 0.79 times at ss), so the ladder is slowest at ff, where the ripple is largest. Because the resistance rises and the capacitance falls from pb toward pf, the ladder settles faster than a uniform ladder with the same attenuation at 500 MHz. The capacitor on pf has 560 fins, because the mirror devices' inner nodes start at zero under uic and kick pf by an amount set by that capacitor (2 mV at tt from a saved state).

Ripple is peak to peak over 300 to 400 ns as a share of the mean, and settling is the last excursion outside 1% of the final mean. The rows bias_ripple and bias_settle hold them to 100 ppm and 100 ns at every corner and crossing. The bias bench gives the following figures (tt, ss and ff under signoff, the crossings by hand).

| Process | Temperature | Supply | Passives | Ripple | Settling | ibias_tail | ibias_dac | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 1.0 | 19.9 ppm | 62.6 ns | 10.0514 µA | 10.1689 µA | final-tt |
| ss | 125 °C | 0.665 V | 1.2 | 8.7 ppm | 90.4 ns | 11.5228 µA | 11.8996 µA | final-ss |
| ff | -40 °C | 0.735 V | 0.8 | 25.4 ppm | 73.4 ns | 8.2567 µA | 8.2942 µA | final-ff |
| ss | -40 °C | 0.665 V | 1.2 | 69.5 ppm | 79.8 ns | 11.5038 µA | 11.6732 µA | final-ssm40p12 |
| ss | 125 °C | 0.665 V | 0.8 | 46.0 ppm | 72.9 ns | 8.0435 µA | 8.2139 µA | final-ss125p08 |
| ff | 125 °C | 0.665 V | 0.8 | 14.5 ppm | 83.3 ns | 8.2930 µA | 8.4070 µA | final-ff125p08 |
| ff | -40 °C | 0.735 V | 1.2 | 0.0 ppm | 87.6 ns | 12.1825 µA | 12.2633 µA | final-ffm40p12 |

The bench resolves about 10 ppm of ripple at reltol=1e-5, so figures below that (ss, and ff with passives at 1.2) mean only that the ripple is under the solver's tolerance. The ladder and cpb carry no DC current, and the currents stay within 0.006% of their values with the previous filter. ibias_cp and Icp·R come from the resistor core, which has no filter, and are unchanged (bias-pump-current).

The output mirror turns each millivolt on its gates into about 2% of current, so the 1% test follows the last half millivolt of the mirror gates' approach. Settling is slowest at ss, where the core's own loop sets it. The capacitance on pb, with the ladder's capacitors lumped onto it at the loop's frequencies, is the core's second pole. Up to about 1.2 pF of cpb it damps the core's ringing, and beyond that the loop is overdamped and its slow root follows pb. At ff with passives at 1.2 the ladder is slowest (large gates and resistors), and its own settling sets the figure. At 120 ns, where the ring and model benches take the bias state, the tail current is within 0.26% of its final value at every point (ss is the worst, and with the previous filter the worst was 0.20% at ff with passives at 1.2).

The ring bench takes its state at that time, so at ss it now sees the tail and DAC currents 0.14% lower than with the previous filter (11.700 against 11.716 µA of tail current). Its rows still pass at ss, with the bottom of band 0 at 2.3987 against 2.403 GHz, the top of band 7 at 5.075 against 5.0752 GHz and the relative gain at 1.0581 and 0.9489 against 1.0459 and 0.9587 per volt (runs h-bias/ring-ss and h-bias/ring-ss-base, the latter with the previous bias.sp). At ss and -40 °C the ring figures are unchanged (5.6106 against 5.6109 GHz at the top).

## Earlier forms of the filter

With ideal capacitors the ladder's time constant followed res_scale times cap_scale, 0.64 of nominal at ff and 1.44 at ss, so a ladder long enough for the ripple at ff was too slow at ss (378 ppm at ff and 109.5 ns at ss). A four-section ladder with 0.5 pF on pb gave 134 ppm at ff and 151 ns at ss. Gate capacitors follow the process instead, and the first were slvt pmos gates held in inversion against vdd (84 ppm and 88 ns at ff with 10 kΩ sections). A pmos with its channel at vdd started every loop deck under uic with its inner nodes at zero and kicked the mirror gates, so that the ring of the preset sweep did not oscillate. The gates were therefore turned into nmos devices with source, drain and body at vss, which gave 59.7, 34.7 and 76.3 ppm and 48.1, 84.7 and 74.4 ns at tt, ss and ff (runs main-bias2-tt, -ss and -ff). A hold capacitor of 2 pF in place of 3 pF stopped the ff run on the bench's time-step trap (bias-timestep).

## Ripple at the slow crossings

With 0.6 pF on pb and a uniform ladder of 8.5 kΩ sections and 560-fin gates, the tail current rippled 165.2 ppm at ss, -40 °C, 0.665 V with passives at 1.2, and 119.4 ppm at ss, 125 °C, 0.665 V with passives at 0.8. At ss and cold the mirror gate sits at 0.241 V, near the slvt threshold, and each 560-fin gate gives 0.10 pF against 0.19 pF at tt. At ss and hot with passives at 0.8 the gates give 0.14 pF and the resistors are at 0.8 of nominal. Each section then attenuated the 500 MHz ripple by only three to four.

| Process | Temperature | Supply | Passives | Ripple | Settling | ibias_tail | ibias_dac | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 1.0 | 59.7 ppm | 48.1 ns | 10.0514 µA | 10.1689 µA | base-tt |
| ss | 125 °C | 0.665 V | 1.2 | 34.7 ppm | 84.7 ns | 11.5227 µA | 11.8994 µA | base-ss |
| ff | -40 °C | 0.735 V | 0.8 | 75.1 ppm | 74.4 ns | 8.2567 µA | 8.2942 µA | base-ff |
| ss | -40 °C | 0.665 V | 1.2 | 165.2 ppm | 60.6 ns | 11.5039 µA | 11.6733 µA | base-ssm40p12 |
| ss | 125 °C | 0.665 V | 0.8 | 119.4 ppm | 80.7 ns | 8.0432 µA | 8.2136 µA | base-ss125p08 |
| ff | 125 °C | 0.665 V | 0.8 | 39.8 ppm | 67.2 ns | 8.2925 µA | 8.4065 µA | base-ff125p08 |
| ff | -40 °C | 0.735 V | 1.2 | 16.4 ppm | 93.4 ns | 12.1826 µA | 12.2634 µA | base-ffm40p12 |

Ideal capacitors in the ladder do not help, because they shrink with the passives at the points where the resistors are small as well (ff, and ss at 125 °C, with passives at 0.8), as the plain capacitors tried earlier showed at ff (318.6 ppm). The ripple current from the core into pb is nearly fixed by the switched capacitor, so a larger cpb lowers the ripple in proportion at every point. The ladder's shape was chosen with a small deck of the diode, cpb, ladder and mirror gates at each point's bias, whose 500 MHz transfer scaled the measured ripple to within 10% of the later bench runs.

Attempts, each with its bench runs:

1. cpb at 1.2 pF with the uniform ladder (exp/cpb1.2). The ripple was 86.9 ppm at ss and cold, 59.7 ppm at ss and hot with passives at 0.8, 38.8 ppm at ff and 17.4 ppm at ss. Settling was 78.6, 87.9, 76.6 and 86.8 ns there, and 93.3 ns at ff with passives at 1.2 (8.2 ppm). It met both rows at the five points run, with 7 ns to spare at ff and cold.
2. cpb at 1.8 pF with the uniform ladder (exp/cpb1.8). The ripple at ss and cold came down to 60.8 ppm, but the core was overdamped and settled in 113.3 ns at ss.
3. cpb at 1.2 pF with sections of 5, 10 and 20 kΩ and gates of 1120, 560 and 280 fins (taper-*, commit 652c870). Every point met both rows, the worst being 60.8 ppm at ss and cold and 87.9 ns at ss. With half the capacitance on pf, the kick from the mirror devices under uic doubled to 4 mV at tt, and at a restart from a saved state the tail current dipped 10.4% against 6.9% with the previous filter (uic/taper-tt, uic/base-tt), so the last gate went back to 560 fins.
4. cpb at 1.2 pF with sections of 4, 10 and 12 kΩ and gates of 1120, 560 and 560 fins (c3d-*, and final-* from the committed netlist with the same figures), the present filter. A restart from the state at 116.5 ns under uic moves pf by 2.2 mV and the tail current by the same area as with the previous filter (uic/base-tt and uic/c3d-tt).

Other runs were made to find the limits. The previous filter with its ladder resistors shorted settles in 84.3 ns at ss and 71.5 ns at ff with passives at 1.2 (exp/noladder). The ladder of attempt 3 with 0.9 pF on pb settled in 96.7 ns at ss (exp/k2a-cpb0.9). On attempt 3, a start-up injector of 4 or 8 fins settled ss in 82.6 or 78.1 ns but raised its tail current by 0.007% or 0.02% through leakage, so the injector keeps 2 fins (exp/inj4, exp/inj8). With the present ladder, 1.0 pF on pb settled ss in 79.0 ns but left the ss tail current 0.30% short at 120 ns and rippled 78.2 ppm at ss and cold (exp/final-cpb1.0).

Status: fixed
