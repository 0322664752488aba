# Model overshoot under boost

With the preset at the closed loop's step (doc/notes/loop-preset-step.md), the loop bench at tt
(s2-loop-tt-1, band 4, word 840) held from its fourth comparison: -27.85, -18.50, -11.00, -6.23, -5.09,
-5.05 ps and then -5.0 to -3.0 ps while the fine step took up the last code. The loop model on the tables
measured beside that run, closed the same way, ran -27.88, -16.59, -6.52, +0.49, +5.23, +8.30 ps and then
drifted back to -5.2 ps over fifteen comparisons. model_agreement read 47.9%.

## Cause

The logic holds cp_boost for the first six comparisons of the close in both. Under boost the model drove
vprop with the table's both-on current, -34.4 µA at vrest, for the PFD's 37 ps overlap in every
comparison. That entry is the boosted pump's steady state with both sides held on for nanoseconds, in which
its servo settles away from the plain state (pending row pump-boost-both). The model's equilibrium under
boost therefore sat near +12 ps, which its error made for until boost dropped, while the transistors stayed
at the plain equilibrium near -5 ps, where the down pulse's charge cancels the plain overlap's +3.85 µA.

## Fix

In an overlap under boost the model takes the plain both-on current times the boost's gain, the mean of the
boosted to plain ratio of the two sides at the same vprop (3.7 at vrest, tt). The boosted both-on entry is
still measured and printed. On the tables of s2-loop-tt-1 the model then runs -27.88, -18.79, -11.24, -7.22,
-5.52, -5.04 ps, and model_agreement reads 3.54% (comparison 3). Using 4 or the down side's ratio alone
instead gives 3.72% and 4.29%, so the figure does not hang on that choice. The model bench's rows on the
same tables moved from 1.003 to 0.807 µs of lock time, 5.22 to 5.53 MHz against 5.22 to 5.50 MHz of
bandwidth, and 0.98 to 1.03 dB of peaking.

The overlap under boost is not measured on its own. A transient of the PFD and pump under boost at the
table's probes would measure it, and until then the scaled plain overlap is an estimate.
