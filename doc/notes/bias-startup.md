# bias: slow start-up

The first start-up device injected current from pb into nb. The diode on nb clamped that node near 0.28 V, so the injected current stayed below a microampere and pb had to be discharged through the ripple filter's capacitors. The core took about 100 ns to leave the zero-current state.

The injector now pulls pb straight to vss while st is high, and st is released by a long-channel device on nb that only outruns the 500 kΩ pull-up once nb passes about 0.33 V. At tt the core reaches its final current within about 40 ns of the supply ramp.
