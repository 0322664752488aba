# Lock time over 2 µs at N = 17

At tt the model bench found a worst lock time of 2.51 µs, at N = 17, against the specification's 2 µs. The other channels locked within 1.51 to 1.73 µs. All 16 start phases of N = 17 took between 2.48 and 2.49 µs, so the cause is the channel and not the phase.

The channel, 4.25 GHz, lies just above the bottom of band 4 (4.18 GHz at word 0 and vlow). The race keeps band 4 and the loop closes at about 0.29 µs, but the word stays at 0 for 64 cycles, so the sequencer steps down to band 3 and preloads the band step of 600 codes from the gain register's reset value. Band 3 needs about 482 codes at this corner, so the word starts 134 codes high. The accumulator works down at about half a code a cycle and reaches 491 at 1.6 µs, after which the fine gear (1/32 code a cycle) spends about 1.2 µs on the last 9 codes while the phase error shrinks from 40 ps to within 10 ps.

Not fixed. The preload would need to follow the corner's band step in codes (here about 480), or the accumulator would need to stay in a coarser gear until the word is within a few codes, which is the subject of design review R22. Both are changes of the logic or of the value written to its gain register.
