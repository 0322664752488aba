# bias: slow start-up

The first start-up device injected current from pb into nb. The diode on nb clamped that node near 0.28 V, so the injected current stayed below a microampere and pb had to be discharged through the ripple filter's capacitors. The core took about 100 ns to leave the zero-current state.

The injector now pulls pb straight to vss while st is high. St is released by a long-channel device on nb that carries half the core current, against a 500 kΩ pull-up. With two fins instead of four that device carried only a quarter of the core current, and at ff (6.7 µA, 400 kΩ) it left st at 0.13 V with the injector barely off, so that device is half the diode's width: 12 fins against the 24 of the present diode. The resistor core that feeds the pump has a start-up of the same form.

Fixed: the injector pulls pb to vss while st is high, and st is released by a 12-fin device on nb.
