# Timestep too small in the co-simulation deck

A deck with the d_cosim model, adc_bridge and dac_bridge (1 ps and 5 ps delays) and ASAP7 kit inverters on the outputs stopped with "timestep too small" on vdd#branch at a reference edge with `tran 2p`. With `tran 1p` (maximum step 1 ps) the same deck ran 400 ns cleanly. Decks that include the logic should keep the maximum step at 1 ps.
