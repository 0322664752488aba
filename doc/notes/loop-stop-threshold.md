# lock_error read at the stop threshold

The settling run stopped at the first window of ten comparisons under 10 ps and judged that same window, so
lock_error lay under 10 ps whenever the run stopped before its cap and showed no margin. At tt (loop4-tt) it
stopped at 9.04 ps with the newest error at -6.0 ps and still falling by 0.6 to 1.9 ps a cycle, and at ss
(loop4-ss) after 13 comparisons with the newest at +6.5 ps and rising.

Fix. The first hold is the first ten comparisons under 10 ps whose ten reference cycles hold exactly 10·N
divider clock edges, and it must come by comparison 40 after the close. The run goes on for ten comparisons
after it, and lock_error, count_error and lock_slope_ps_per_cycle are taken over those ten
(`iliq-meas lock --hold-by 40`). The stop rule and the figures come from the same command, which at each pause
prints no lock figures until the ten are in, so no figure is read at the moment the rule fires. A run without
a hold by comparison 40 stops there with hold_missed = 1 and lock_error as the worst of all its comparisons,
which fails the lock rows, and the bench says why on stderr. model_agreement takes every comparison of the
run, the ten after the hold among them. The cap of the run is 50 comparisons after the close.

The tests of `lock --hold-by` in meas/tests cover a hold at a known comparison with ten rising and then ten
falling errors after it (worst 9.5 ps, slope +2 and -2 ps a cycle), a worst of either sign first or last, an
error of 12 ps after a hold whose own ten lay under 10 ps, an extra divider edge before the hold and inside
the judged ten, a count error that moves the hold by five comparisons, a deadline one comparison short of the
hold and one that meets it, traces still short of their ten, and a deadline under 10, a garbled deadline, a
missing column and a missing file, which must fail.

Status: open. The first runs with the change (h-loop-tt-1, h-loop-ff-1) stopped at the placement
(Second close not placed: the word lands after the placement pause), and no run reached a hold before the release, so the lock rows
stay in signoff/pending.
