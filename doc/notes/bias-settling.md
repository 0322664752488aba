# bias: slow settling of the core

With 4 pF on the switched-capacitor node and 0.5 pF on pb, the beta multiplier rang at about 20 MHz after start-up and was still drifting by 0.3 nA/ns at 380 ns.

The hold capacitor was cut to 3 pF and pb to 0.3 pF (pb now carries 1.2 pF, for the ripple), and the ripple is removed instead by a three-section ladder between pb and the output mirror gates. Because the two switched capacitors alternate, the ripple sits at 500 MHz, where the ladder attenuates it most. The ladder and its figures at each corner are in bias-ripple-corners.

The threshold-difference pair of 24 and 18 fins settles more slowly than the 8 and 6 fins tried first: 84.6 ns against 60.1 ns at ss with the 8 kΩ ladder of ideal capacitors. With the ladder of gate capacitors and 0.6 pF on pb it settles in 69 ns at ss.

With the ladder on nmos gates (see bias-ripple-corners) the bias settled in 84.7 ns at ss and 74.4 ns at ff. With 1.2 pF on pb and the tapered ladder it settles in 90.4 ns at ss, 73.4 ns at ff and 62.6 ns at tt, and within 87.6 ns at the four crossings (runs h-bias/final-*). More than about 1.2 pF on pb overdamps the core, and 1.8 pF settled in 113.3 ns at ss.

Fixed: the row bias_settle holds it to 100 ns at every corner and crossing.
