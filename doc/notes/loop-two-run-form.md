# Two runs in place of the settling run on transistors

The whole closed loop on transistors costs about 40 ms of CPU a time point at typical, so the settling run
(preset, close, 30 reference cycles) with its own preset sweep takes well over 30 minutes a corner. The
loop bench therefore uses the specification's two-run form: a settling run with the ring and the divider
behavioural, fitted at the corner to the bench's own ring sweep and tail currents, every other block and the
logic as in the product, and ten reference cycles on transistors alone, started in lock with the preset band
and word and a placed first comparison. The lock error comes from the first run, the cycle count and the sign
of the first correction from the second. The whole run on transistors stays as `make loop-full`.
