# Proportional trim set by a resistor

The trim leg was an slvt device with 2.4 kΩ of degeneration, which added about (vprop - VGS)/2.4 kΩ to the base mirror's diode. That current follows res_scale and the device's threshold, while the ring's current follows the bias, so the ring's gain on vprop was 0.77/V at ss, 1.26/V at tt and 1.81/V at ff, and about 25% lower at full word.

The tail now sums the base reference and the DAC in one diode, and a copy of that diode's current is split by a pmos pair between the diode node and ground, with vprop on one gate and mid-supply on the other. The share returned to the diode node lowers its current, so vprop moves the ring current by a fraction of itself at any word and corner. The pair runs in weak inversion, where its gm/ID falls with temperature. The copy is taken by an rvt device from the lvt diode, so its share of the diode current rises with temperature and offsets the pair.

This is fixed. The ring bench prints the relative gain in band 4, from vlow to vrest, at word 0 and at full word (kvco_rel_word0, kvco_rel_wordfull). The project rows ring_gain_word0 and ring_gain_wordfull hold both within 20% of 1.1/V at tt, ss and ff.

| Corner | Temperature | Supply | Word 0 | Full word |
|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 1.232/V | 1.245/V |
| ss | 125 °C | 0.665 V | 1.050/V | 0.959/V |
| ff | -40 °C | 0.735 V | 1.113/V | 1.179/V |
| ff | 125 °C | 0.665 V | 0.895/V | 0.983/V |
| ss | -40 °C | 0.665 V | 1.398/V | 1.372/V |

The last two rows are the crossings, where the spread is wider than at the corners (0.89 to 1.40/V) and the rows do not apply. In a DC check of the tail into the ring's load line, the fast and hot crossing left only about 55 mV between the pair's source and the diode node, against 150 to 190 mV at the corners.

Fixed: the tail's pmos pair steers a copy of the diode current, and the rows ring_gain_word0 and ring_gain_wordfull hold the gain.
