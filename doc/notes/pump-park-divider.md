# Park switch too weak against the loop resistor

With 24 rvt fins on each side, the park switch left vprop 1.5 mV above vlow at tt. The 4.5 kΩ resistor to vrest stays connected while parked and forms a divider with the switch across the 12 mV between vrest and vlow, so the switch must stay under about 330 Ω at ff, where the resistor is 3.6 kΩ. The switch is now 40 lvt fins on each side, near 300 Ω at ss. Its leakage stays in the picoamp range because it sees at most about 0.1 V when off.

Fixed: the park switch is 40 lvt fins on each side.
