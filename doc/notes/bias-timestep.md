# bias: time step collapse at ff

With `abstol=1e-14` and `vntol=1e-7` the bias bench stopped at the first reference edge at ff with "timestep too small" on ref_in. The bench now keeps `reltol=1e-5` and the default abstol and vntol, and the ff run completes.

Fixed: the bias bench runs with reltol=1e-5 and the default abstol and vntol.
