# Pump current read high in long pulses

The first held-vprop run gave 28.8 µA up against 24.2 µA down, yet under 0.1 µA net with both sides on. The servo holds the dummy branch at vprop by moving the gate of the source units, and while only one side is steered to vprop the other side keeps drawing on the dummy node, which then droops by about 25 mV/ns on its 1 pF. Within a 2 ns window the servo followed the droop and raised the up current by 15%.

The testbench now measures the currents with 0.4 ns pulses, averaged from 0.15 ns to 0.35 ns after the edge, which is still far longer than the pulses in lock. Note that pulses of a nanosecond or more, as in frequency acquisition, will carry a larger up current than the figures show.

Fixed: the pump bench reads the currents from 0.4 ns pulses.
