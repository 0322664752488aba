# Settling run length

The settling run used to stop 24 reference cycles after the close. At ss its last ten comparisons were still up to 24.5 ps, so the lock figure came from a loop that had not settled, and a slower corner would have been cut off the same way.

The settling run now pauses half a reference period after each reference edge, from the eleventh edge after the lock window opens (1 ns after the close), and runs `iliq-meas lock` on what it has so far. It stops when the last ten comparisons are all under 10 ps and the last ten reference cycles hold 10·N divider-clock edges, the same test that gives settle_cycles and lock_error_ps. Otherwise it goes on, up to 40 reference cycles after the close (`LOOP_CAP_CYCLES`). The run starts from t = 0 and the close comes near 45 ns, so the cap is about 51 reference cycles of simulation: 30 minutes of one core at 35 s a cycle, but 45 minutes at the 53 s a cycle that the ff run took with the 3 ps step. The bench prints `cycles_run`, the reference cycles from the close to the end of the run, and `cycles_cap`. A run that reaches the cap without a hold prints that on stderr and its lock figures as they stand, so the lock rows fail on them.

Fixed: the settling run goes on until ten cycles hold, up to 40 reference cycles after the close.
