# Timestep too small in the co-simulation deck

A deck with the d_cosim model, adc_bridge and dac_bridge (1 ps and 5 ps delays) and ASAP7 kit inverters on the outputs stopped with "timestep too small" on vdd#branch at a reference edge with `tran 2p`. With `tran 1p` (maximum step 1 ps) the same deck ran 400 ns cleanly.

Fixed: the loop decks drive every logic line through 1 kohm with 20 ps bridge edges (loop-logic-drivers.md), and with that they run with the logic at steps of up to 3 ps.
