# Closed-loop decks stalling under KLU

The dual-mode run stopped at 43.0 ns, exactly at a falling edge of the reference source, on "timestep too
small" (5e-24 s) with 1,414 Newton iterations on the last time point. The node named in the message changed
with the options: xdut.ibias_dac under gear, xdut.band1 under trap, xdut.xbias.pf with rshunt, xdut.band4
with looser abstol and vntol. The saved waveforms show nothing switching at that instant but the source's
breakpoint, and ten earlier falling edges had passed. The same deck with the Sparse 1.3 solver (`klu=0`), or
with the logic's output delay moved from 30 to 20 ps, went through and on to 50 ns. Other runs had stopped in
the same way at 35, 37 and 111 ns.

The cause was not found. Each failure is a cascade: once one step fails, every smaller step fails too, down to
ngspice's least step. Every loop deck now runs with `.options klu=0`, which carried the loop runs at tt and ss and
two dual-mode runs of 650 ns to their ends, at about 7% more CPU time in a test of the dual-mode deck. The
stop at ff between 29.7 and 32 ns, as the divider starts counting, had a cause of its own: a 4 ps step
across the divider's swallow edges (div-ff-operating-point.md).

Fixed: every loop deck runs with klu=0, though the cause of the stall under KLU was not found.
