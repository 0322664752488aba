# Pump leakage with cp_en low at ss

With cp_en low the unit gates are parked at the rails, so the only current into vprop is the leakage of the off units through whichever steering switch the PFD leaves on. Since the source units became lvt for headroom, that leakage is 145 nA at ss (125 °C), against 3 nA at tt and 0.05 nA at ff. Across the 4.5 kΩ this moves vprop by about 0.7 mV while the pump is disabled and vprop is not parked, and it is negligible against the park switch.

This is not fixed yet. A series rvt header on the source units, opened with cp_en, would cut it at the cost of some headroom at vprop 0.45 V.
