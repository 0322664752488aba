# Ring bench operating point fails on switched-off band capacitors

The top plate of every band capacitor whose switch is off has no DC path, so the operating point of the ring bench ended in a singular matrix and nan on every ring node. The bench sets `.options rshunt=1e12`, which gives each node a negligible path to ground. The operating point with `.ic` on two ring nodes still failed with a timestep too small, so each transient starts with `uic` from the `.ic` kick and the first 0.4 ns are left out of every measure.

With the settled bias state held by .ic on every node, the operating point of the ring bench now converges, and its transient no longer uses uic (see the note on the ring bench's bias).

Fixed: the ring bench sets rshunt=1e12 and starts from the settled state held by .ic.
