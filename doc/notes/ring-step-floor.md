# ring: the step's floor for the in-lock figures

The loop bench reads period jitter and the reference spur over 8 reference cycles in lock at the closed loop's 3 ps step, and trap integration at that step leaves a floor of its own in both. The ring bench reads that floor on the ring alone, open loop, with the same measurements. The ring, tail, DAC and buffers run at band 4 and word 512 with vprop at vrest, on the bias block's tail and DAC currents and vrest from the band run, held so that the bias block's ripple does not enter. After 2 ns to settle from the operating point, 32 ns are read at a 3 ps maximum step on ck0 to ck270, each into 10 fF: period jitter peak to peak over each phase's rising edges, the worst phase, and the spur at 250 MHz on ck0's edge phase against a least-squares line.

The band capacitors switched out float at DC, so their plates are held at zero for the operating point, which otherwise fails at tt.

## Result

| Point | Run | Ring (GHz) | Period jitter floor (ps) | Spur floor (dBc) | Processor time (s) |
|---|---|---|---|---|---|
| tt | h19-ring-ring-tt-4 | 4.701 | 0.082 | -88.8 | 52 |
| ss | h19-ring-ring-ss-4 | 3.875 | 0.017 | -86.8 | 57 |
| ff | h19-ring-ring-ff-4 | 5.377 | 0.021 | -89.4 | 74 |
| tt, -40 °C | h19-ring-ring-tt-4 | 4.829 | 0.036 | -78.3 | 59 |
| tt, 125 °C, 0.665 V | h19-ring-ring-tt-4 | 4.556 | 0.032 | -93.0 | 63 |
| ss, -40 °C | h19-ring-ring-ss-4 | 4.283 | 0.314 | -91.8 | 60 |
| ff, 125 °C, 0.665 V | h19-ring-ring-ff-4 | 5.223 | 0.084 | -88.0 | 62 |

At tt, ss and ff, the corners of the loop bench, both figures lie far below the levels at which the in-lock window must run at 200 points a ring cycle (0.3 ps of period and -60 dBc). At ss and -40 °C the period floor is 0.314 ps. On the earlier buffer of 28 and 56 fins the same point gave 0.349 ps, equal in each quarter of the window (0.348 to 0.349 ps over 8 ns each, the frequency steady to 1 ppm), so it is a fixed pattern of the 3 ps grid against a 235 ps period and not a drift of the ring. That point is not one of the loop bench's corners. The deck adds 50 to 75 s of processor time to each ring bench run, which took 250 to 350 s in all.
