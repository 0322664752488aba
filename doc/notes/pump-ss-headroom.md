# Pump headroom at ss

At ss (0.665 V, 125 °C) the first sizing lost up current above vprop 0.4 V, down to 21 µA against 24 µA at 0.45 V, and under cp_boost the servo ran out of range with 63 µA up against 75 µA down. The rvt source units needed more gate drive than the servo amplifier can give with its output held above its tail node, and the 4-fin steering switches dropped too much at 100 µA. The source units are now lvt, 12 and 42 fins, and the four steering switches 8 lvt fins, which gives 24.7 µA both ways at 0.45 V and 97 µA both ways under boost at ss in the held-vprop testbench. The pmos pair was later widened to 16 fins for the leak at the slow crossing (see the note on it).

Fixed: the source units are lvt and the steering switches 8 lvt fins.
