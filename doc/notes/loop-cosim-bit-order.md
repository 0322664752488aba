# Bit order of the co-simulated vectors

A counter co-simulated with d_cosim did not count, because its clock and reset were swapped. The Verilator shim
of d_cosim maps the first node of an instance's list to the most significant bit of the vector, for inputs and
outputs alike. The loop decks therefore list rst_n, ref, fb and late in that order for `din[3:0]`, and the
outputs from band_n[6] down to cal_fail for `dout[26:0]`.

Fixed: the loop decks list each vector's nodes from the most significant bit down.
