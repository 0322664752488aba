# ring: the step's floor for the in-lock figures

The loop bench reads period jitter and the reference spur over 8 reference cycles in lock at the closed loop's 3 ps step, and trap integration at that step leaves a floor of its own in both. The ring bench reads that floor on the ring alone, open loop, with the same measurements. The ring, tail, DAC and buffers run at band 4 and word 512 with vprop at vrest, on the bias block's tail and DAC currents and vrest from the band run, held so that the bias block's ripple does not enter. After 2 ns to settle from the operating point, 32 ns are read at a 3 ps maximum step on ck0 to ck270, each into 10 fF: period jitter peak to peak over each phase's rising edges, the worst phase, and the spur at 250 MHz on ck0's edge phase against a least-squares line.

The band capacitors switched out float at DC, so their plates are held at zero for the operating point, which otherwise fails at tt.

## Result

| Point | Run | Ring (GHz) | Period jitter floor (ps) | Spur floor (dBc) | Processor time (s) |
|---|---|---|---|---|---|
| tt | h19-ring-ring-tt-5 | 4.706 | 0.053 | -107.4 | 50 |
| ss | h19-ring-ring-ss-5 | 3.880 | 0.023 | -91.2 | 45 |
| ff | h19-ring-ring-ff-5 | 5.382 | 0.059 | -101.8 | 88 |
| ss, -40 °C | h19-ring-ring-ss-5 | 4.286 | 0.073 | -96.8 | 47 |
| ff, 125 °C, 0.665 V | h19-ring-ring-ff-5 | 5.228 | 0.089 | -90.6 | 55 |

At every point both figures lie far below the levels at which the in-lock window must run at 200 points a ring cycle (0.3 ps of period and -60 dBc). On two earlier buffers the ss and -40 °C point gave 0.349 and 0.314 ps, equal in each quarter of the window (0.348 to 0.349 ps over 8 ns each, the frequency steady to 1 ppm), so the floor is a fixed pattern of the 3 ps grid against the ring's period, and it moves with small changes to the ring's edges. That point is not one of the loop bench's corners. The deck adds 45 to 90 s of processor time to each ring bench run.
