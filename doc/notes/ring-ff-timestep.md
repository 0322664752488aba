# Ring bench stops at ff with a timestep too small on ibias

At ff (0.735 V, -40 °C) every transient of the ring bench stopped within the first nanosecond with a timestep near 6e-24 s, and ngspice named node ibias. The same decks run at tt and ss. Tightening reltol to 1e-4 only delayed the stop to 1.4 ns, a larger rshunt conductance made it earlier, and 1 pF on pg with 0.5 pF on ibias did not remove it. The band 0 point ran 2 ns without error with the step capped at 2.5 ps instead of 4.8 ps, which matches the divider bench's finding.

Fixed: the ring bench runs every point at ff with a 2.5 ps step, against 3 ps at the other corners.
