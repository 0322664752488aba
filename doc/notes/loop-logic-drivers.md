# Logic lines into kit cells

The dual-mode run stopped on "timestep too small" at 43 ns, at the output of the kit inverter on the DAC's top
code line, as the logic first moved the word. The XSPICE bridge drove that inverter's extracted input network,
whose resistors are a few ohms, with an ideal 10 ps edge. The loop decks now drive every logic line through
1 kohm, about the output resistance of a small logic driver, with 20 ps bridge edges.

Fixed: the loop decks drive every logic line through 1 kohm with 20 ps bridge edges.
