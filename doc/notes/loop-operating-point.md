# Operating point of the whole IP

With every block as transistors the operating point of the whole IP failed (gmin and source stepping both
failed, then "timestep too small"). The TSPC flops' dynamic nodes and the ring's cross-coupled keepers have no
well-defined DC state. The loop decks now start with `uic`, with the ring kicked apart (p0 at 0 and p180 at
vdd/2) as in the ring bench, and with the bias taken from a settled run.

The bias-settle run then stopped on "timestep too small" at the reference input on the edges that clock the
switched-capacitor bias, with a 10 ps step limit. With a 4 ps limit it runs, and the reference input carries
20 fF of route besides its 100 ohm source, which keeps that node's time constant well above a femtosecond.

Fixed: the loop decks start from uic with the ring kicked and the bias settled, with 20 fF on the reference input and a step of at most 3 ps.
