# Lock time over 2 µs at N = 17

At tt the model bench found a worst lock time of 2.25 µs, at N = 17, against the specification's 2 µs (bench model, tt, run by signoff sim with the logic merged from main). The other channels locked within 1.57 to 1.72 µs, and all 16 start phases of N = 17 took about the same time, so the cause is the channel and not the phase. At ff the worst was 1.62 µs.

The channel, 4.25 GHz, lies just above the bottom of band 4 (4.18 GHz at word 0 and vlow). The race keeps band 4 and the loop closes at 0.29 µs with the word between 12 and 20 codes. That is inside the 48-code margin of the range rule, so at 0.78 µs the sequencer steps down to band 3 and preloads the band step of about 610 codes from the gain register. Band 3 needs 477 codes at this corner. The coarse gear brings the word to 487 by 1.0 µs, and the gears then halve while the word is still 10 codes high. The fine gear (1/32 code a cycle) then spends about 1.2 µs on those 10 codes, during which the phase error stays at 30 to 42 ps of one sign.

Not fixed. Either the descent must not reach the fine gear until the word is within a few codes, which is the subject of design review R22, or the band plan must keep a channel out of the bottom margin of the band that the race keeps. Both are changes of the logic or of the band plan.

Open, listed in signoff/pending as iliq:spec:lock_time.
