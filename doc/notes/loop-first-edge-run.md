# Placing the preset phase error

The loop bench first stopped at the first feedback edge after the close and moved the next reference edge
30 ps after it. The first comparison then read +7 ps instead of -30 ps, because a reference edge before the
feedback edge had already pumped the proportional node. A later form moved one reference edge two periods late
and placed the next at the recorded feedback edge plus 30 ps. That edge was missing for the switched-capacitor
bias, which held one phase for 4.1 ns: the tail current fell 9% at 19.5 ns and 4.6% on average over the next
16 ns, enough to slip about 5 ring cycles in 10 reference cycles.

The reference is now periodic from t = 0 in every loop deck, and the error is placed by delaying the whole
train. A first run at delay 0 records the close (the divider's reset falling), the ring's divider-clock edges
before it and the first feedback edge. Moving the train moves the close with it, but not the ring's edges, so
the first error falls by the delay until the close passes a divider-clock edge, where it steps up by one ring
period. The bench picks the delay that gives the wanted error and keeps the close at least a fifth of a ring
period from that step. Where the wanted error lies beyond the step, it takes the nearest error that keeps that
margin and prints it.

A release a few picoseconds before a divider-clock edge misses that edge, and the count starts at the next one. In a first run at tt with the step at 3 ps the release fell 7.2 ps before an edge and the first feedback edge came 21 divider-clock edges after it, at N = 20. The bench took that edge as not yet passed, found -30 ps out of reach and placed +105 ps instead. The bench now counts the divider-clock edges from the release to the first feedback edge, takes the release as lying after the missed edge when there are N + 1, and fails when there are neither N nor N + 1.

The same tt run then read -3.5 ps at its first comparison, not the -30 ps placed, and the bench failed it. The bias state had been settled with the reference at delay 0, so in the settling run, with the reference 102 ps late, the switched-capacitor bias started a delay out of phase. The ring ran 0.2 to 0.4 ps a period slower from 6 to 19 ns than in the first run, and its edges were 26 ps late by the close. At ff a delay of -74 ps moved the first comparison by -16 ps in the same way. The bench now settles the bias again with the reference delayed before the settling run, which costs about a minute.

Fixed: the loop bench delays the periodic reference, accepts N or N + 1 divider-clock edges from the release and settles the bias again at the placed delay, though it has not yet been run on the merged blocks.
