# Garbled tables accepted by the model (fixed)

The table reader used to fill every missing name with its budget value and took any number that strtod could read. A table with `f_bottom3 nan` ran to cal_fail with exit status 0, and a file of one line ran on budget values for the rest (design review R25). A check that only refused non-positive entries would have refused the signed ones, such as the BBPD offset of −6 ps at typical (design review R29).

The reader now requires every name exactly once, refuses unknown names, repeated names, text, trailing characters, a second value and values that are not finite, and requires a positive value only where the quantity has one sign. Offsets, node voltages, the pump's current with both sides on and the DAC current at word 0 may be zero or negative. The tests load a complete table, a one-line file, a table with `f_bottom3 nan` and tables with each kind of bad entry, and load tables with negative offsets, a negative mismatch current and a DAC current of zero or below at word 0.

Fixed: the table reader refuses missing, unknown, repeated, textual and non-finite entries.
