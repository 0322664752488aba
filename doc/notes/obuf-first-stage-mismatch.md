# obuf: first-stage mismatch

Every ring node drives one obuf, and the quadrature outputs take their edges from the buffers on p0, p90, p180 and p270. A ring node swings from 0 to vring (about 0.41 V at tt and 0.38 V at ff near 5 GHz) and crosses the buffer's trip point at 11 to 13 mV/ps, so a threshold shift in the first stage moves the output edge by the shift over that slope. The budget gives each buffer 0.35 ps σ of edge, two buffers and the ring making the 0.6 ps σ between two phases.

## Cause

The buffer was a chain of four inverters whose first stage had 1 pmos and 2 nmos fins, with 2 to 14 fins in the later stages. At 25 mV/√fins the first stage alone moved the edge by over a picosecond, and each later stage added the spread of its own delay. With the first stage widened to 14 and 28 fins in the same four-stage chain, the first stage and the three later stages each still gave about 0.35 ps at tt, so widening the first stage alone could not reach the budget.

## Sizing

Sizes were compared on an exploratory deck that was not kept. It replays the nominal p0 waveform of a ring near 5 GHz (an ideal current into vring, band 4 at tt, band 3 at ff) into 16 drawn copies of each candidate, each into 10 fF, and reads the spread of the output crossings at vdd/2 against an undrawn copy.

| Corner | First stage (pmos/nmos fins) | Later stages | Rising σ (ps) | Falling σ (ps) |
|---|---|---|---|---|
| tt | 1/2 | 2/2, 4/3, 8/6 | 2.67 | 1.89 |
| tt | 14/28 | 8/8, 12/9, 16/12 | 0.58 | 0.53 |
| tt | 14/28 | 16/12 | 0.45 | 0.34 |
| tt | 28/56 | 24/18 | 0.29, 0.30 | 0.22, 0.32 |
| tt | 28/56 | 16/12 | 0.31, 0.30 | 0.25, 0.28 |
| ff | 28/56 | 16/12 | 0.40 | 0.21 |
| ff | 40/80 | 16/12 | 0.33 | 0.18 |
| ff | 56/112 | 16/12 | 0.28 | 0.16 |

Two figures in a cell come from two sets of 16 draws. The quadrature figures read rising edges only. At ff the first stage of 28 and 56 fins gave 0.37 ps alone and the output stage 0.11 ps.

## Fix

The buffer is now two inverters, which keep the polarity of four and leave one stage of delay to spread. The first stage has 56 pmos (rvt) and 112 nmos (lvt) fins, the 1 to 2 ratio that puts the trip point below vring/2. The output stage has 16 pmos and 12 nmos fins. A 4 fF capacitor on the first stage's output slows its edge: without it the div bench at ff stopped on "timestep too small" at 0.61 ns behind its 20 ps clock edge from 100 Ω, and with 1 fF it still stopped. With 4 fF the div bench runs at ff (run h19-ring-div-ff-2), and the quadrature rises by about 0.2° at every corner.

Two steps on the way failed. A first stage of 28 and 56 fins met the ring rows at every corner, but left 4.28° at ff on the ring_mismatch bench (run h19-ring-mm-ff-7), 3.59° of it with the buffers drawn alone. An output stage of 24 and 18 fins stopped the ring bench's supply-pushing deck at ff on "timestep too small" at 0.41 ns when it was run at the closed loop's 3 ps step, and the step floor deck at 2.15 ns. The cause was the fast edge on the lightly loaded outputs that drive the divider and its dummies (a kit inverter and 0.5 fF on the ring bench). With 10 fF on those outputs, or with the 16 and 12 fin stage, both decks ran, as did the old buffer.

The wider first stage adds about 9.9 fF to every ring node. The base load of each node falls from 145 to 135.1 fF, which returns band 7's top at tt to its old value at the same tail current on the exploratory deck (interpolated between runs at 133 and 134 fF). The base load scales with cap_scale and the gate capacitance does not, so the exchange gains about 2 fF a node at ss and loses as much at ff, the direction that helps both range rows.

## Result

The ring bench was run on the final buffer at tt, ss and ff, each with its crossings. Figures of the CI run of ca1a3c0 on the old buffer are given in parentheses.

| Point | Run | range_top (GHz) | range_bottom (GHz) | Overlap (%) | Gain at word 0 and full (1/V) | Buffer power (mW) |
|---|---|---|---|---|---|---|
| tt | h19-ring-ring-tt-5 | 6.595 (6.59) | 2.931 (2.93) | 38.68 (38.7) | 1.225, 1.234 | 0.440 (0.162) |
| ss | h19-ring-ring-ss-5 | 5.163 (5.09) | 2.434 (2.42) | 38.20 (38.5) | 1.044, 0.952 | 0.406 |
| ff | h19-ring-ring-ff-5 | 7.887 (8.03) | 3.498 (3.54) | 35.94 (35.0) | 1.128, 1.178 | 0.691 |
| ss, -40 °C | h19-ring-ring-ss-5 | 5.775 (5.67) | 2.647 | 46.59 | 1.399, 1.372 | 0.289 |
| ff, 125 °C, 0.665 V | h19-ring-ring-ff-5 | 7.738 | 3.685 | 27.43 | 0.963, 0.997 | 0.732 |

The old buffer's power at tt is from run h19-ring-base-tt-1. Every ring row holds at the three corners and both crossings, and no runt was counted. The first stage's crossover current raises the buffers' power to at most 0.73 mW, against 1.5 mW in the budget. The quadrature error is judged by the ring_mismatch bench (see the note ring: quadrature under mismatch).

Status: closed
