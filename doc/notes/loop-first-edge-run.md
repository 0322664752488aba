# Placing the preset phase error

The loop bench first stopped at the first feedback edge after the close and moved the next reference edge
30 ps after it. The first comparison then read +7 ps instead of -30 ps. The reference edge that came before
the feedback edge in that first run had already pumped the proportional node, so the feedback edge it
measured was not the one of the undisturbed loop.

The bench now runs the deck twice. The first run stops at the close, moves the next reference edge two periods
late so that no reference edge reaches the PFD before the first feedback edge, and records that edge. The
second run uses a piecewise-linear reference equal to the nominal one up to the close and places the next edge
at the recorded feedback edge plus 30 ps at the PFD, so the reference has no glitch and the first comparison
carries the preset error.
