# Closed-loop ring fast against the preset

With the placement mended and the tail's gate set settled, the loop bench at tt (diag-tt-2, preset band 5,
word 211) placed the second close's first comparison at -29.98 ps. The proportional path pulled the error
to -13.4 ps by the fourth comparison, and then it ran back out: -13.8, -15.8, -17.7, -19.7, -21.3, -22.7,
-23.8 and -25.2 ps, about 1.3 ps a cycle. The CI run of 502b16a showed the same at every corner before its
loop benches stopped at their time-out: tt ran out to -31.1 ps by comparison 23, ss to -48.3 ps by
comparison 25, and ff held near -5 ps from comparison 13 and then drifted to -9.6 ps by comparison 21.

## Cause

The preset sweep ran trap at a 4 ps step and the closed loop at 3 ps. Trap shortens an oscillator's period
by an amount that grows with the step, so the two decks did not see the same ring at the same word.

The ring's frequency was read from the edges of divclk in every 4 ns of diag-tt-2 and set against
vprop - vrest, which moves it by 6.28 GHz/V there (1.256 /V). Extrapolated to vprop at rest, the closed loop
ran at 5.0037 to 5.0046 GHz at word 211, and so did the 8 ns between the first close's preset and its
release, before any pump or dither activity. The refine windows had put word 211 at 4.99969 GHz. Decks of
iliq_ring from the same settled bias at band 5 and word 211 (scratch folder bandhist) then separated the
candidates:

| Deck | Step | Frequency (GHz) |
| --- | --- | --- |
| word 211 from the start | 4 ps | 4.99981 to 4.99996 |
| the same | 3 ps | 5.00375 to 5.00395 |
| band 0 for 10 ns first, then band 5 (switched-off band capacitors charged) | 4 ps | 4.99949 to 4.99979 |
| the loop deck's history: band 7, word 0 and vprop parked for 37 ns | 4 ps | 4.99975 at 54 ns |

The step alone moves the ring by 790 ppm, which is the whole offset. The band capacitors' history moves it
by under 40 ppm, and the park and band change leave nothing. The DAC's dithered mean, which the idac bench
reads 1.8 LSB under the static mean (doc/notes/idac-dithered-carry.md), was the suspect before. It cannot
be the main part, since the offset is present before the dither starts and has the other sign.

## Fix

The preset sweep runs at the closed loop's own step. The model's ring frequency at the preset comes from
the same refine windows, so model_agreement uses it too. The tables' ring deck keeps its 2.5 ps, since the
model takes only the relative gains from it.

Every loop deck starts under uic, and the device-internal nodes that .ic cannot reach kick the tail's
filtered gate 2.1 mV above its diode at the first step (scratch decks D and E, with and without the DAC's
nodes in the state), where its 14 us filter holds it for the whole run. The ring therefore runs some 3%
faster in the loop decks than in the tables' operating-point decks at the same word. Both the preset and
the closed loop carry the same kick, so the preset still lands on the loop's ring.
