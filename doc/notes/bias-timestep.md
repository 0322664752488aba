# bias: time step collapse at ff

With `abstol=1e-14` and `vntol=1e-7` the bias bench stopped at the first reference edge at ff with "timestep too small" on ref_in. The bench now keeps `reltol=1e-5` and the default abstol and vntol, and the ff run completes.

Fixed: the bias bench runs with reltol=1e-5 and the default abstol and vntol.

The stop came back with the nmos ladder at ff transistors with passives at 1.2 (-40 °C, 0.735 V), at 58 ns on ref_in with the 5 ps step. The bench now caps the step at 3 ps, as the divider and loop benches do, and that case runs (ripple 16.4 ppm, settling 93.4 ns; crossing run bias-ffp12), with the rows at tt, ss and ff unchanged within 1.2 ppm (runs main-bias3-tt, -ss and -ff).
