# In-lock window of the loop bench

The rows reference_spur, period_jitter and power are measured in the loop bench's own closed-loop run, on 8
whole reference cycles (32 ns) after the loop has held, because a bench of their own would repeat the settle
and the preset sweep (design review R50).

## Placement

The window starts at a rising reference edge at the PFD that comes after both of these:

- the reference edge of the comparison after the first hold (`iliq-meas lock --hold-by`, ten comparisons under
  10 ps with the ring counting exactly 10·N cycles),
- the last return of cp_boost_n to high after the close.

It ends 8 reference edges later, as measured (T1). cp_boost_n must stay high over the whole window, and the
k-th comparison is taken at the k-th reference edge after the release, which the bench checks against the
feedback edges. The window may overlap the ten comparisons judged after the hold, and the run stops at
whichever ends later. With no window ending by comparison hold_by + 18 (58), or with no hold, the bench fails
and prints no in-lock figures.

The lock flag needs 64 cycles, so the window lies before it, with the integral path in the fine gear. Its
dither is then at least as busy as in tracking, so the figures are conservative. The bench prints where the
window sits (window_start_ns, window_first_comparison, window_end_comparison, boost_end_comparison) and
window_lock, which is 1 if the lock flag rose inside it.

## Measurement

The closed-loop deck saves ck0, ck90, ck180 and ck270, each into its 10 fF load, and the current of the iliq's
supply at the run's own step (3 ps). The step never changes inside the run, because trap's ring frequency
follows the step (R56). The iliq's vdd pin is fed alone by a 0 V source, vip, in series with the supply, so
i(vip) is the current that the iliq draws. It holds every block of the iliq, the output buffers charging
their loads, and the kit inverters inside the iliq that take the logic's lines and return ref, fb and late.
It leaves out the logic in d_cosim, its bridges and their 1 kΩ drivers, which charge the inverters' inputs
from the bridges, and the reference source with its 100 Ω and 20 fF, which charges the reference buffer's
input. The deck's window.txt is cut to the window, and iliq-meas reads it:

| Figure | Command |
| --- | --- |
| period_jitter_pp_ps | `period-jitter --columns ck0,ck90,ck180,ck270 --level V --from T0 --to T1`, worst phase |
| ref_spur_dbc | `spur --column ck0 --level V --fref 250e6 --from T0 --to T1+0.3 ns` |
| power_mw | `power --column i(vip) --vdd V --from T0 --to T1` |

The spur takes the largest whole number of reference periods that ck0's edges cover. Inside T0 and T1 they
cover only 7, since the first and last edges lie inside the window, so the spur reads ck0's edges up to
0.3 ns past T1, one ring period and a half, and takes 8.

## Figures

Runs r19-final-loop-tt, -ss and -ff, on the IP with the final two-stage buffer (first stage of 56 and 112 fins)
and the spur over 8 periods, three loop runs side by side on the 8 cores with the tables beside each:

| Corner | Preset band, word | Window start (ns) | Comparisons | Boost ended after | Lock | period_jitter_pp_ps | ref_spur_dbc | power_mw |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4, 838 | 121.038 | 19 to 27 | 18 | 0 | 0.115 | -76.13 | 4.546 |
| ss | 7, 605 | 121.141 | 19 to 27 | 18 | 0 | 0.094 | -82.50 | 4.183 |
| ff | 3, 448 | 121.108 | 19 to 27 | 18 | 0 | 0.329 | -68.07 | 4.345 |

The close itself, from the same runs:

| Corner | First error (ps) | Hold ends at | lock_error (ps) | count_error | correction_sign | model_agreement (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -30.03 | 13 | 1.79 | 0 | 1 | 10.25 |
| ss | -30.15 | 14 | 1.30 | 0 | 1 | 8.71 |
| ff | -30.31 | 12 | 0.59 | 0 | 1 | 4.91 |

Processor seconds of each deck:

| Corner | Settle | Preset | Closed loop | Chain | bench_cpu_s, the tables beside it included |
| --- | --- | --- | --- | --- | --- |
| tt | 69 | 179 | 917 | 1,165 | 1,583 |
| ss | 74 | 170 | 826 | 1,070 | 1,551 |
| ff | 72 | 184 | 937 | 1,193 | 1,627 |

The ring bench's open-loop window at the same step reads a floor of 0.023 to 0.089 ps of period jitter and
-90.6 to -107.4 dBc of spur (note "ring: the step's floor for the in-lock figures"), and a clean clock on a 3 ps grid reads
under 0.16 ps and -87 dBc in iliq-meas's tests, so no row lies within its floor of the limit and none was run
again at 200 points a ring cycle.

Two earlier sets ran on intermediate buffers, with the spur over 7 periods. On the first stage of 28 and 56
fins (runs h19-loop-tt-3, -ss-3, -ff-3) the presets were band 5 word 211, band 7 word 697 and band 3 word 407,
the period jitter 0.208, 0.112 and 0.153 ps, the spur -74.62, -81.02 and -80.80 dBc, the power 3.932, 4.072
and 4.046 mW, lock_error 0.44, 0.37 and 1.23 ps and model_agreement 11.75%, 2.91% and 6.15%, with the chain
at 1,224 to 1,284 processor seconds. On the one-stage buffer (runs h19-loop-tt-2, -ss-2, -ff-2) they were
0.232, 0.182 and 0.244 ps, -76.03, -82.63 and -73.58 dBc and 4.269, 4.025 and 3.810 mW.

## Supply ripple

`LOOP_RIPPLE_MV` puts a sine of that amplitude at 250 MHz on the iliq's supply in the closed-loop deck only.
It is off by default and CI never sets it. The bench prints supply_ripple_mv, read back from vdd over the
window. With 1 mV at ss (run h19-loop-ss-ripple-3, on the buffer with the 28 and 56 fin first stage, not run again
on the final buffer) the spur is -38.15 dBc against -81.02 dBc without ripple,
the period jitter 0.583 ps and the power 4.072 mW, and the loop held at comparison 14 with lock_error 0.69 ps.
The spur meets the row's -32 dBc with 1 mV of ripple by 6.2 dB, near design review R48's estimate of about
-36 dBc a millivolt at ss. On the one-stage buffer the same run gave -37.74 dBc (h19-loop-ss-ripple-2).
