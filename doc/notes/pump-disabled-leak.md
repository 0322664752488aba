# Pump leakage with cp_en low at ss

With cp_en low the unit gates were parked at the rails, so the only current into vprop was the leakage of the off units through whichever steering switch the PFD left on. Since the source units became lvt for headroom, that leakage was 145 nA at ss (125 °C), against 3 nA at tt and 0.05 nA at ff. Across the 4.5 kΩ this moved vprop by about 0.7 mV while the pump was disabled and vprop was not parked.

This is fixed by the change for the first comparison (see the note on it). The units now keep running into the dummy branch while the pump is disabled, and the output switches are held off through their gates. An off output switch then sees only the drop of the dummy switch beside it, with its gate at the rail. At the slow crossing with small passives that drop was still too large (see the note on the crossing leak).

| Corner | Before (nA) | After (nA) |
|---|---|---|
| tt | 3.06 | 0.003 |
| ss | 145 | 0.84 |
| ff | 0.05 | 0.006 |

Fixed: the units run into the dummy branch while the pump is disabled, and the output switches are held off through their gates.
