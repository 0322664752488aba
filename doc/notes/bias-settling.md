# bias: slow settling of the core

With 4 pF on the switched-capacitor node and 0.5 pF on pb, the beta multiplier rang at about 20 MHz after start-up and was still drifting by 0.3 nA/ns at 380 ns.

The hold capacitor was cut to 3 pF and pb to 0.3 pF, and the ripple is removed instead by a three-section RC ladder (8 kΩ, 0.2 pF) between pb and the output mirror gates. Because the two switched capacitors alternate, the ripple sits at 500 MHz, where the ladder attenuates it most. At tt the tail current settles within 1% in about 75 ns with 69 ppm of ripple.
