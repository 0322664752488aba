# Divider bench operating point fails at ff

At ff (0.735 V, -40 °C) the 5 GHz deck of the div testbench stops before the first time point. Gmin stepping, true gmin stepping and source stepping all fail, and ngspice reports a timestep too small at node clkin with nan on every node. The same deck with the earlier div.sp and tspc23.sp, which had no preset flops, fails in the same way, so the preset state is not the cause. Adding `rshunt=1e12`, or `abstol=1e-10` with `chgtol=1e-16`, does not help the operating point.

A deck with the clock source, the 100 Ω resistor and one obuf alone finds its operating point but stops at 130 ps with a timestep near 5e-24 s at clkin. With `abstol=1e-10` and `chgtol=1e-16` that small deck runs its full 0.4 ns. The fault is therefore near the clock input and the obuf at ff, as in ring-ff-timestep.md, and it is not fixed yet. The divider has no ff figures until it is.
