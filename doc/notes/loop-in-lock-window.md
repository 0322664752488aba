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
| ref_spur_dbc | `spur --column ck0 --level V --fref 250e6 --from T0 --to T1` |
| power_mw | `power --column i(vip) --vdd V --from T0 --to T1` |

The spur takes the largest whole number of reference periods that ck0's edges inside the window cover, which
is 7, since the first and last edges lie inside T0 and T1.

## Figures

Runs h19-loop-tt-3, -ss-3 and -ff-3 (the two-stage buffer merged), each with the tables beside it, the three
other loop runs of this set and other helpers' benches on the 8 cores:

| Corner | Preset band, word | Window start (ns) | Comparisons | Boost ended after | Lock | period_jitter_pp_ps | ref_spur_dbc | power_mw |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 5, 211 | 121.126 | 19 to 27 | 18 | 0 | 0.208 | -74.62 | 3.932 |
| ss | 7, 697 | 121.051 | 19 to 27 | 18 | 0 | 0.112 | -81.02 | 4.072 |
| ff | 3, 407 | 121.063 | 19 to 27 | 18 | 0 | 0.153 | -80.80 | 4.046 |

The close itself, from the same runs:

| Corner | First error (ps) | Hold ends at | lock_error (ps) | count_error | correction_sign | model_agreement (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -30.28 | 13 | 0.44 | 0 | 1 | 11.75 |
| ss | -30.17 | 14 | 0.37 | 0 | 1 | 2.91 |
| ff | -30.21 | 12 | 1.23 | 0 | 1 | 6.15 |

Processor seconds of each deck:

| Corner | Settle | Preset | Closed loop | Chain | Tables beside it | bench_cpu_s |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 71 | 175 | 978 | 1,224 | 431 | 1,658 |
| ss | 69 | 172 | 983 | 1,224 | 418 | 1,645 |
| ff | 64 | 173 | 1,047 | 1,284 | 441 | 1,729 |

The same bench on the one-stage buffer (runs h19-loop-tt-2, -ss-2, -ff-2) gave 0.232, 0.182 and 0.244 ps of
period jitter, -76.03, -82.63 and -73.58 dBc and 4.269, 4.025 and 3.810 mW, with the same window at every
corner.

## Supply ripple

`LOOP_RIPPLE_MV` puts a sine of that amplitude at 250 MHz on the iliq's supply in the closed-loop deck only.
It is off by default and CI never sets it. The bench prints supply_ripple_mv, read back from vdd over the
window. With 1 mV at ss (run h19-loop-ss-ripple-3) the spur is -38.15 dBc against -81.02 dBc without ripple,
the period jitter 0.583 ps and the power 4.072 mW, and the loop held at comparison 14 with lock_error 0.69 ps.
The spur meets the row's -32 dBc with 1 mV of ripple by 6.2 dB, near design review R48's estimate of about
-36 dBc a millivolt at ss. On the one-stage buffer the same run gave -37.74 dBc (h19-loop-ss-ripple-2).
