# First correction read as wrong: the preset word was 0.5% off

In the CI run of de601b4 the loop bench read lock_correction_sign 0 at tt, ss and ff. The error grew from the
first comparison to the second (-28.8 to -35.8 ps at tt) and fell only from the third or fourth, although the
pump bench gives the right charge at the first comparison after enable.

The ring was fast at the close. At tt the divider clock of the first run ran at 199.3 ps at the close and
199.0 ps a cycle later, against the 200 ps of 5.0 GHz, so the ring gained about 15 ps a reference cycle on the
reference, more than the first correction takes back. A 40 ns run of the loop deck at a fixed word (run
diag1, the refine deck with its sources held) showed why. Every loop deck starts under uic, and at its first
step the internal drain nodes of the kit's devices start at zero, which kicks the bias's output nodes (ibias_tail
read 0.450 V at the first point against the 0.303 V of the settled state). The kick reaches the mirror gates
on the ripple ladder through the output devices, and the bias then takes some 40 ns to recover: the ring's
period fell from 200.2 ps at 4 ns to 198.98 ps at 40 ns and settled at 198.92 ps from about 50 ns (run diag5,
90 ns). The refine windows of the preset sweep ran from 5 to 12.5 ns after such a start, so they read the
ring about 0.5% slow, and the word they picked put the settled ring 0.5% fast. Holding the bias's state on
more nodes (tail, DAC, pump, vring; run diag2) and giving the ring's nodes mid-level starting values (diag3)
changed nothing, and ngspice refuses initial conditions on the devices' internal nodes.

A second drift comes from the close itself. Every preloaded close in band-override enters through the bias
wait, which parks vprop at vlow for a cycle, so the ring starts the close 1.4% slow and comes back with the
proportional node's 3.6 ns time constant. At the release it is still about 0.12% slow (ring_offset_ppm), and
vprop is about 0.9 mV below vrest at the judged close (vprop_offset_mv). This is the product's own behaviour
and is left in the run.

Fix. The sweep and the refine windows run in one deck whose code-line sources are altered at each window, and
the three refine windows lie at 45 to 52.5 ns, after the bias has recovered. The first run to the close and the
second bias settle are gone: one run closes twice in band-override with the same preset. The first close gives
the divider's timing, and 1 ns into the second close's hold, before its release, the whole reference train from
there on is shifted so that the first comparison reads -30 ps. Both closes come the same way, so the ring's
edges from the second preset to the second release follow those of the first.

| Corner | Run | Word before, after | First error (ps) | Errors after the close (ps) | correction_sign |
| --- | --- | --- | --- | --- | --- |
| tt | CI of de601b4 / loop3-tt | 464, 436 | -28.8 / -33.9 | -28.8 -35.8 -35.9 -31.7 / -33.9 -22.1 -9.9 -0.2 6.4 10.1 10.3 8.6 | 0 / 1 |

With the loop's new dynamics and the close from a stored word at the fine step (doc/notes/loop-preload-ringing.md),
the runs loop4-tt and loop4-ss read -24.2, -13.9, -5.4 ps and -23.3, -18.5, -13.1 ps, correction_sign 1 at both.
At ff the same run stopped on "timestep too small" after the judged close, so ff is not judged.

Status: fixed at tt and ss; ff open under lock_correction_sign in signoff/pending.
