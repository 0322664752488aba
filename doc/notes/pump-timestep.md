# Pump testbench stalls on a reference edge

Once the bias block was in the pump testbench and the pump's units ran while it was disabled, the first-comparison deck stopped at 28 ns, on a falling edge of the reference source, with "timestep too small" (2.5e-24 s) on the pump's output current. The park deck stopped in the same way at the first rising edge when its maximum step was 10 ps. This is the stall of the closed-loop decks described in the note on KLU.

Every pump deck now runs trap with `xmu=0.45`, and the decks that carry the bias keep a maximum step of 5 ps or less. Both stalls went through with these settings at tt and ss. Decks that start the bias from cold ramp the supply over 1 ns, because with the pump-current core of the bias their operating point at full supply needed gmin stepping that ngspice reported as failed.

This is not fixed at ff. There the first-comparison deck still stops at 210 ns, on a reference edge, with a 5 ps or a 4 ps maximum step and with `klu=0`, so the pump testbench fails at ff.

Open at ff, listed in signoff/pending as pump-ff-stall.
