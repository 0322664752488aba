# Proportional trim set by a resistor

The trim leg was an slvt device with 2.4 kΩ of degeneration, which added about (vprop - VGS)/2.4 kΩ to the base mirror's diode. That current follows res_scale and the device's threshold, while the ring's current follows the bias, so the ring's gain on vprop was 0.77/V at ss, 1.26/V at tt and 1.81/V at ff, and about 25% lower at full word.

The tail now sums the base reference and the DAC in one diode, and a copy of that diode's current is split by a pmos pair between the diode node and ground, with vprop on one gate and mid-supply on the other. The share returned to the diode node lowers its current, so vprop moves the ring current by a fraction of itself at any word and corner. The pair runs in weak inversion, where its gm/ID falls with temperature. The copy is taken by an rvt device from the lvt diode, so its share of the diode current rises with temperature and offsets the pair.

This is fixed. The ring bench prints the relative gain at word 0 and at full word in the reference band as kvco_rel_word0 and kvco_rel_wordfull.
