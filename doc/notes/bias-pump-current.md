# bias: pump current against the passives' spread

The pump's current was mirrored from the switched-capacitor core, so it followed cap_scale while the proportional node's resistor follows res_scale, and Icp·R moved from 0.64 at ff to 1.44 at ss.

ibias_cp now comes from a second threshold-difference core, the same rvt and slvt pair as the first, with the 118 mV step across rcp, written as 11.75 kΩ times res_scale. The current is 10 µA divided by res_scale, and Icp·R holds wherever R is of the same kind. The bias bench prints ibias_cp and ibias_cp times the res_scale that it reads back from the deck.

| Corner | Temperature | Supply | ibias_cp | ibias_cp × res_scale |
|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 10.02 µA | 10.02 µA |
| ss | 125 °C | 0.665 V | 8.28 µA | 9.94 µA |
| ss | -40 °C | 0.665 V | 8.17 µA | 9.81 µA |
| ff | -40 °C | 0.735 V | 12.65 µA | 10.12 µA |
| ff | 125 °C | 0.665 V | 12.48 µA | 9.99 µA |

The core has its own start-up, sized as that of the switched-capacitor core. It needs no ripple filter.

Fixed: ibias_cp comes from the resistor core and is 10 µA divided by res_scale.
