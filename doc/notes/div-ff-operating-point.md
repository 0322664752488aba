# Divider stops at ff on a 4 ps step

At ff (0.735 V, -40 °C) the divider bench's operating point failed with nan on every node, and every closed-loop deck stopped on "timestep too small" (5e-24 s) between 29.7 and 32 ns, 2.7 ns after the divider's reset fell. Both faults are now fixed.

## Cause

The operating point fails because the TSPC flops have no DC state, as in the whole IP. Started from `uic`, the 5 GHz divider deck then stopped 1.2 ns after rst fell, on the clock edge where the first cell's b1 and b3 and the hold and retiming flops' bh and br discharged together. The node that ngspice names moves with the deck: clkin in the divider bench, xbuf0.n1 with 5 fF added on clkin, none in the loop deck ("cause unrecorded"). One Newton solve fails at a 4 ps step, and every retry from a shorter step fails as well, down to ngspice's least step.

Reduced decks narrowed it to the prescaler chain while swallow pulses run through it:

| Deck at ff, 4 ps step | Result |
|---|---|
| one tspc23 dividing by 2 | runs 8.8 ns |
| cells 1 and 2, mod2 held low | runs 8.8 ns |
| cells 1 to 3, mod3 held low | stops at 1.47 ns |
| cells 1 to 4, no hold or retiming flop | stops at 1.47 ns |
| whole divider | stops at 1.64 ns |

The same 5 GHz deck stops with the FF models at 25 °C (at 6.8 ns) and runs with the TT models at -40 °C and with the FF models at 0 °C. Gear, `itl4=50`, `trtol=1`, `vntol=1e-5`, `abstol=1e-10` and `xmu=0.5` all leave the stop in place. A step limit of 3.5 ps, 3 ps or 2 ps removes it, and so does `chgtol=1e-16`, which shortens the step at the edges only. The faulty device inside the chain was not isolated.

## Fix

The divider bench and the loop bench cap the step at 3 ps. The divider bench starts from `uic` like the loop decks. A deck of one divider at ff and 5 GHz ran 30 ns with the 3 ps limit, and also with `chgtol=1e-16` at 4 ps, which took 20% more CPU time than the 3 ps limit over 8.8 ns.

Fixed: the divider bench and the loop bench cap the step at 3 ps.
