# PFD deck stopped at ff (fixed)

The first ff run of the model bench stopped in its PFD and BBPD deck with "timestep too small" at 12.06 ns, reported at node ref_in, just after the first probe's reference edge. The same deck ran at tt and ss with a largest step of 4 ps. With the largest step at 2 ps it runs at ff, so the deck now uses 2 ps at every corner. The ring deck was given 2.5 ps at the same time, as on the ring bench, whose slow bands stall at ff on a longer step.

Fixed: the model bench runs its PFD and BBPD decks with a 2 ps step and its ring deck with 2.5 ps.
