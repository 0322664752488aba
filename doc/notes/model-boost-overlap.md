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

## ss and ff

At ss and ff the model settles about 10 ps away from the transistors (model_agreement 26.8% and 25.0% in
s2-loop-ss-1 and s2-loop-ff-1), and there the plain both-on entry is the cause: it puts the pump's zero at
-0.1 ps at ss and -10.6 ps at ff, where the transistors settle near -10 and -1 ps. The tables' PFD deck was
run again with the current into the held vprop written out, plain and under boost, at each corner (scratch
folder overlap, on the settled bias of each s2-loop run). The charge of each probe's comparison, less what the
steady one-sided currents give for the one-sided part of its pulses, leaves an overlap current that scatters
from -11.6 to -2.5 µA across the four probes at tt, plain, and from -27 to +22 µA under boost. The
steady currents therefore do not describe the pulses' one-sided part either, and a lumped overlap current
cannot mend it. The pump wants a charge table per comparison against the PFD's net width, plain and boosted,
measured from those probes, in place of currents integrated over the pulses. That is not built.
