# Ring too slow at ss

With 192-fin ring devices and 20 nm tail mirrors the ring at ss (0.665 V, 125 °C) ran at 0.72 to 0.75 of its tt frequency, and the top of band 7 fell to 4.93 GHz. The bias current rises by cap_scale at ss, but the tail delivered only about 4% more current, because vring had to rise to drive the slow devices and the mirror outputs lost headroom. The trim leg adds to this, since its resistor scales with res_scale while the bias scales with cap_scale.

The ring devices were widened to 256 fins (keepers 86) with the base capacitor raised to match, which lowers vring at a given current, and the tail mirrors were made 40 nm long and twice as wide. The ratio of ss to tt frequency at band 7 rose to about 0.79. The bench windows are sized from the previously measured point, so a slow corner no longer runs out of edges.

Fixed: the ring devices are 256 fins and the tail mirrors 40 nm long.
