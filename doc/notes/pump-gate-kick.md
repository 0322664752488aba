# Source gate kicked by the steering edges

The gate of the source units moved by 10 mV at every steering edge, coupled through the drain overlap of the 32 source fins, which changed the up current inside the pulse. A 50 fF capacitor is placed on each unit gate, on the sink side as well to keep the two sides alike. Since the units run while the pump is disabled, only the boost units keep a pass gate in front of theirs.

Fixed: every unit gate carries 50 fF.
