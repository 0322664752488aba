# bias: ripple at ff and settling at ss

The ripple filter is a three-section RC ladder whose time constant follows res_scale times cap_scale, so it is 0.64 of nominal at ff and 1.44 at ss. At ff the attenuation at 500 MHz drops about fourfold, the switches charge the capacitors faster, and the colder devices turn each millivolt on pb into more current. The tail ripple is 378 ppm peak to peak at ff, almost all of it at 500 MHz, with about 15 ppm at 250 MHz. At ss the ripple is 8 ppm but the ladder and the slower core make the tail current settle in about 110 ns.

Neither was fixed. A four-section ladder with 0.5 pF on pb brought ff to 134 ppm and pushed ss to 151 ns. Switches of two fins smoothed the charge pulses but left the capacitors partly charged at ss, which nearly halved the current there. A filter that does not scale with the passives, or a sampled hold on the mirror gates, is the next thing to try.
