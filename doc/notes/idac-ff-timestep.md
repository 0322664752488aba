# idac: bench stops at ff with a 5 ps step

At ff the idac bench stopped at 230 ns, the 511 to 512 word change, on "timestep too small" at an internal node of the code inverter on bit 9 (run old-ff). The same deck with the step capped at 3 ps ran to the end (run old-ff-3p, LSB 81.9 nA, largest DNL 0.014 LSB, settling 0.61 ns). The bias bench needed the same cap at ff.

The bench now runs its transient with a 3 ps step at every corner.

Status: fixed
