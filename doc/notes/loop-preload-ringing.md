# Transistor loop rang after a close from the stored word

After the loop's dynamics changed (R of 3.3 kΩ, the dithered DAC fraction, cp_boost dropped below one code),
a full `signoff run` of commit 1410861 in a clone put the loop bench's judged close at -24.3, -23.5 and -16.2 ps
at tt, ss and ff. The first correction was right at every corner, but the error then rang by about ±17 ps with a
period of some 28 reference cycles and did not hold ten cycles within 10 ps before the cap of 40:

| Corner | Errors after the close (ps), first 20 |
| --- | --- |
| tt | -24.3 -13.5 -4.4 3.2 7.8 10.0 10.2 11.9 14.0 16.0 17.0 17.1 16.8 16.3 14.7 12.5 10.1 7.6 4.6 0.7 |
| ss | -23.5 -18.3 -12.6 -6.8 -1.8 2.9 6.2 8.5 9.6 11.0 12.6 14.0 14.9 15.2 15.2 15.1 14.5 13.3 12.0 10.5 |
| ff | -16.2 -0.9 10.8 17.6 17.5 14.0 14.4 13.7 11.5 8.6 5.7 2.2 -1.7 -5.4 -8.0 -10.1 -12.0 -13.2 -14.2 -14.2 |

A close from the dac register's preload started the accumulator at one code a cycle with the pump boosted,
and the step halved at every change of sign. With the new gears the boost dropped at the first change of sign,
when the step fell below one code, so the proportional path lost three quarters of its gain at once while the
integral path still moved half a code a cycle and had stored several codes of overshoot. The loop model on
the tables that the same run measured (iliq-step at tt) rang the same way, to +12.8 ps.

The close from a stored word now starts at the fine step (1/32 code), halving at every change of sign, and the
pump stays boosted until the first change of sign or for 16 cycles. On the same tables the model then gave
-24.3 -14.3 -5.3 0.6 5.2 7.6 7.0 5.7 3.6 2.4 0.7 and held within 10 ps from the third comparison. The logic
bench case preload_close checks the boost after two cycles, its end by twenty, and a word that stays within
the dither during the pull-in; with the old start it read a word that moved 7 codes.

Status: fixed in the logic; the transistor loop at tt, ss and ff is judged by the runs named in the README.
