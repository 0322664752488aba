# idac: time step collapse in the bench

With `reltol=1e-5` and `abstol=1e-14` the idac bench stalled at the 127 to 128 code step, with the time step shrinking below a femtosecond for minutes. The bench now uses `reltol=1e-4` with the default abstol. The smallest figure it reads is the LSB of about 96 nA on a current of 50 µA, so a relative tolerance of 1e-4 stays well below a tenth of an LSB.

Fixed: the idac bench runs with reltol=1e-4 and the default abstol.
