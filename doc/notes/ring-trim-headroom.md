# Proportional trim compressed above vrest

With a four-fin PMOS diode at 100 µA the mirror gate pg sat near 0.16 V, so the trim device and the bias mirror on that node left saturation as vprop rose. The gain on vprop fell from 0.43/V below vrest to 0.28/V above it and stayed near a third of the target. The diode was widened to 16 fins, which lifts pg to about 0.3 V, and the trim leg was made wider with less degeneration (8 fins, 2.4 kΩ). In a DC check of the tail alone into a 105 Ω load the relative current gain then stayed within 6% between vprop = 0.25 V and 0.45 V. The output mirrors were widened in proportion to keep the ring current.

The resistor trim and its node pg were later replaced by a pair that steers a copy of the diode current (see the note on the relative trim).

Fixed: the resistor trim and pg are gone, replaced by the pair that steers a copy of the diode current.
