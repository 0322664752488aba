# Bang-bang detector offset

The BBPD's offset is the phase of fb against ref at its pins where the decision flips. The integral path settles there, so it is the static phase error of the locked loop. Fixed.

## Cause

The first cut compared ref against vdd/2. At that threshold the reference side of the input pair has little overdrive, so while ref is low it discharges its node slowly, and a ref edge that arrives up to 35 ps after the fb edge still wins. The decision flipped with fb 34 ps early at tt. A chain of four 40 nm inverters was then placed in front of the input to cancel this aperture, which gave +5.0 ps at tt, +22.6 ps at ss and 0.0 ps at ff, so the point 20 ps late read early at ss.

The aperture itself did not move much over the corners, but the chain did. With ref wired straight to the input pair, probe decks (fb stepped in 2 to 4 ps against a 1 ns reference) put the flip at -34.5, -34.4 and -27.2 ps at tt, ss and ff. The chain therefore delayed ref by about 40 ps at tt and 57 ps at ss.

## Fix

The threshold is now 0.65 vdd (28 kΩ over 52 kΩ). The reference side is then well above threshold, and the aperture becomes short and nearly the same at every corner:

| Threshold | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0.50 vdd | -34.5 | -34.4 | -27.2 |
| 0.625 vdd | -9.2 | -12.0 | -8.8 |
| 0.70 vdd | -6.2 | -6.0 | -5.8 |

A buffer of two 2-fin inverters between the ref pin and the input pair cancels what remains. The ref pin now carries one 2-fin inverter.

The refbuf's delay is not part of this offset. The bench measures phase at the bbpd pins, and in iliq the PFD and the BBPD share the same ref and fb nets.

## Results

The bench finds the threshold twice, after an early preset cycle and after a late one. offset_ps is the mean of the two, because the loop dithers between them, and hysteresis_ps is their difference. Both circuits were run with this bench.

| Corner | offset_ps, chain | offset_ps, now | hysteresis_ps, chain | hysteresis_ps, now | wrong_signs, chain | wrong_signs, now | clk_to_late_ps, chain | clk_to_late_ps, now |
|---|---|---|---|---|---|---|---|---|
| tt | +3.05 | -0.51 | 3.91 | 0.68 | 0 | 0 | 60.8 | 33.4 |
| ss | +21.24 | +1.76 | 2.78 | 0.73 | 1 | 0 | 64.5 | 44.4 |
| ff | -2.03 | -0.81 | 4.10 | 0.59 | 0 | 0 | 41.6 | 25.3 |

With the chain, the threshold after an early decision was +5.0, +22.6 and 0.0 ps at tt, ss and ff, the figures the bench printed as the offset before it looked from both sides.

Fixed: the BBPD compares against 0.65 vdd behind a ref buffer of two 2-fin inverters.
