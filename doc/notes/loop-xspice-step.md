# Time step of the closed-loop decks

The closed-loop decks took about 1.1 ps a step against 4 ps in the same circuit without the logic, and
31 s a nanosecond at typical. Any XSPICE device (the bridges around the co-simulated logic) makes ngspice cut
trtol from 7 to 1. The loop decks set `xtrtol=7`, which keeps the analog truncation tolerance of a plain
deck, because every bridge has its delays set explicitly. A 6 ns test of the same deck went from 5,267 to
1,838 time points.

Fixed: the loop decks set xtrtol=7.
