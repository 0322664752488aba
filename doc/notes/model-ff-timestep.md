# PFD deck stopped at ff (fixed)

The first ff run of the model bench stopped in its PFD and BBPD deck with "timestep too small" at 12.06 ns, reported at node ref_in, just after the first probe's reference edge. The same deck ran at tt and ss with a largest step of 4 ps. With the largest step at 2 ps it runs at ff, so the deck now uses 2 ps at every corner. The ring deck was given 2.5 ps at the same time, as on the ring bench, whose slow bands stall at ff on a longer step.

After the proportional resistor went to 3.3 kΩ the same deck stopped again at ff, at 19.96 ns with "timestep too small" at vhold's branch, as the second probe's feedback edge meets the pump (run a2-ff of the h-dyn branch). The deck stopped at the same point with the resistor set back to 4.5 kΩ in its own netlist and with damped trap (xmu=0.45), so the cause is the bias state that the settle deck hands on, not the resistor. With the largest step at 1.5 ps it runs to its end at 56 ns and gives r and c as expected (2.64 kΩ and 0.64 pF). The PFD deck now uses 1.5 ps at every corner.

Fixed: the model bench runs its PFD deck with a 1.5 ps step, its BBPD decks with 2 ps and its ring deck with 2.5 ps.
