# Loop bench with one close

The loop bench used to close the loop twice in one run. The first close only gave the divider's timing, from
which the reference train was shifted inside the second close's hold, and it took the first 69 ns of a run of
163 to 183 ns (design review R51). The run now closes once, at the release near 45 ns that was the first
close, and places the phase error after the fact.

## Placement

The close opens the pump and releases the divider on a rising reference edge, and the first feedback edge
comes about one reference period later. The run pauses at the release, and again 3 ns after the reference
edge that released, inside the reference's low half. There the train is delayed by 0.5 ns, which holds the
next rising edge well after the first feedback edge, since that edge lies within about 60 ps of the period.
The run then stops at the first feedback edge (fb at half the supply). The last reference edge before the
release gives the reference's delay from its source to the PFD, and the train is moved so that the PFD's
reference edge comes exactly 30 ps after the feedback edge. Both changes are made while the reference is low
and before its next rising edge, so the switched-capacitor bias sees one low half stretched by the net shift
(tens of ps) and never a runt.

The bench fails when the reference rose between the pause and the first feedback edge, when the feedback edge
came before the pause, or when the placed edge would have to start before the stop.

## Reference edges

With the 25 ps source edges of the block benches the reference took 30.1, 33.6 and 27.4 ps from the start of
its source edge to the PFD at tt, ss and ff (runs r19-mend-loop-tt, -ss, -ff). The placed edge must start
after the stop at the feedback edge, which comes up to one 3 ps step late, so an error of -30 ps could not be
placed. Every loop deck (bias settle, preset sweep, closed loop) now drives the reference with 5 ps edges and
the same 2 ns high level. The reference then takes about 16 ps to reach the PFD at tt, and the placed edge
starts about 13 ps after the stop. The reference buffer restores the edge, so the PFD, BBPD and bias see
nearly the same edge as before.

## Model

iliq-step closes the model once through the same register writes and delays the reference from the low half
after the release, so its first feedback edge does not move and the first error follows the shift. It still
takes the transistors' first error, band, word and ring frequency from the bench, and model_agreement is
computed as before.
