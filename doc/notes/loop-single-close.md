# Loop bench with one close

The loop bench used to close the loop twice in one run. The first close only gave the divider's timing, from
which the reference train was shifted inside the second close's hold, and it took the first 69 ns of a run of
163 to 183 ns (design review R51). The run now closes once, at the release near 45 ns that was the first
close, and places the phase error after the fact.

## Placement

The close opens the pump and releases the divider on a rising reference edge, and the first feedback edge
comes about one reference period later. The run pauses at the release, and again 3 ns after the reference
edge that released, inside the reference's low half. There the train is delayed by 0.5 ns, which holds the
next rising edge well after the first feedback edge (the natural first error lies within about 110 ps). The
run then stops at the first feedback edge (fb at half the supply), and the train is moved so that the PFD's
reference edge comes exactly 30 ps after it. Every change of the train is made while the reference is low
and before its next rising edge, so the switched-capacitor bias sees one low half changed by the net shift
(-88 to +69 ps in runs h19-loop-*-2) and never a runt.

The bench fails when the reference rose between the pause and the first feedback edge, when the feedback edge
came before the pause, or when the placed edge would have to start before the stop.

## Reference edges

From a 25 ps source edge, as in the block benches, the reference reaches the PFD 30.1, 33.6 and 27.4 ps after
its source begins to rise at tt, ss and ff (runs r19-mend-loop-tt, -ss, -ff). The placed edge must begin
after the stop at the feedback edge, which comes up to one 3 ps step late, so an error of -30 ps cannot be
placed with such an edge. With 5 ps edges the reference takes 16.2, 19.5 and 14.0 ps, and the placed edge
begins 9 to 16 ps after the stop.

Faster edges throughout the closed-loop deck stopped the run at ff on "timestep too small" at the reference
edge, 10 ps after the PFD's inputs rose: at 148.95 ns with 5 ps edges (h19-loop-ff-1, after the window's
start) and at 64.95 ns with 10 ps edges (a scratch copy of that deck with a plain dc supply). This is the ff stall of the note
"Timestep stall at ff around the reference input", whose cause is still unknown. tt and ss ran through with
5 ps edges (h19-loop-tt-1, h19-loop-ss-1).

The closed-loop deck therefore keeps 25 ps edges everywhere but on the edges from 17 ns to the placed edge,
which take 5 ps. At 16 ns the train changes to 5 ps edges with the same half-level crossing at the source.
The last 25 ps edge and the release's 5 ps edge give the reference's delay to the PFD with each edge, and 3 ns
after the placed edge the train returns to 25 ps edges that reach the PFD at the same times as the 5 ps
train would have. The bias settle and the preset sweep keep 25 ps edges throughout. With this, the run at
ff went through to its end at 153 ns (h19-loop-ff-2, and h19-loop-ff-3 on the two-stage buffer).

## Model

iliq-step closes the model once through the same register writes and delays the reference from the low half
after the release, so its first feedback edge does not move and the first error follows the shift. It still
takes the transistors' first error, band, word and ring frequency from the bench, and model_agreement is
computed as before.
