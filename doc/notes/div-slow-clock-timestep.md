# Divider bench stops below 5 GHz with a timestep error

At 1, 2 and 2.5 GHz input, with the step limit at 1/50 of the period (8 to 20 ps), ngspice stopped a few tens of picoseconds after the first clock edge that follows the fall of rst, reporting a timestep near 1e-23 s at the 100 Ω clock node or inside the obuf. The same deck ran at 5 to 12 GHz, where the step limit is 4 ps or less. Gear integration and damped trapezoidal integration (xmu = 0.45) did not remove it, and a 10 fF load on the clock node did not either. With a 2 ps limit the 2.5 GHz deck ran without error up to 1.446 ns, where that run was stopped, 2 ps short of the point where the 8 ps run had failed.

The bench now caps the step at 3 ps for every input frequency (div-ff-operating-point.md), starts the low-frequency search at 2.5 GHz, and counts a sweep point whose run stops as a miss. The divider was not simulated below 2.5 GHz, so fmin_ghz cannot read lower than 2.5 GHz.

Fixed: the divider bench caps the step at 3 ps at every input frequency and searches upward from 2.5 GHz.
