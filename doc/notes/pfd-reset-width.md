# PFD reset width across corners

The reset pulse is read as the width of up at zero phase error in the pump testbench, and as the shorter of up and dn, because the bias block's clock input loads ref and not fb. It must lie within 30 to 50 ps at tt, ss and ff and at the four crossing cases.

With an rvt PFD and two minimum rvt inverters in the reset loop, the pulse was 56.4 ps at tt, 78.9 ps at ss and 41.5 ps at ff. The PFD was then made lvt, with slvt devices on the edges of the reset loop and four slvt inverters setting the delay, the first with a 32 nm channel. The pump testbench gave 45.7 ps at tt, 60.8 ps at ss and 36.0 ps at ff, and 51.1 ps and 60.8 ps at the slow crossing cases.

## The PFD-only deck

A deck of the PFD alone had given 37.8 ps at tt, 49.2 ps at ss and 30.6 ps at ff with that netlist. A PFD-only deck was built again on the committed netlist, with the pump as its load, vprop held at half the supply, an ideal 10 µA bias and ideal edges through the reference buffers, and it reads within 0.5 ps of the pump testbench. The difference therefore lies in the earlier deck and not in the testbench. The earlier figures are 0.80 to 0.84 times the new ones at all three corners, and the committed netlist with the third and fourth delay inverters taken out reads 37.9 ps, 50.3 ps and 29.9 ps. The earlier figures were therefore taken with two delay inverters, and the 8 ps are the two inverters added afterwards. That deck was not kept, so this is the closest check that can be made.

| Deck (run folder) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| pump testbench, before this change | 45.7 | 60.8 | 36.0 |
| PFD-only deck (p-tt, p-ss, p-ff) | 46.1 | 61.3 | 36.3 |
| as above, plain trap (p-ss-xmu5) | | 61.8 | |
| as above, 4 ps step (p-ss-step4) | | 61.4 | |
| as above, no wire capacitors (p-tt-wire0, p-ss-wire0, p-ff-wire0) | 30.1 | 38.2 | 25.1 |
| as above, third and fourth delay inverters removed (v-2inv-tt, v-2inv-ss, v-2inv-ff) | 37.9 | 50.3 | 29.9 |
| earlier PFD-only deck | 37.8 | 49.2 | 30.6 |

## Cause of the spread

The slow end is ss at 125 °C and 0.665 V, and the fast end is ff at -40 °C and 0.735 V. A chain of minimum inverters with the PFD's wire load slows by 1.76 from ff to ss with slvt, 1.84 with lvt, 1.97 with rvt and 2.11 with the sram flavour (runs c-tt, c-ss, c-ff), and every flavour is slower hot than cold at these supplies. No mix of flavours can then fit the window's 1.67 with margin, and a longer channel spreads more (1.79 at 32 nm, 1.81 at 48 nm, runs c2-*).

A resistor into a gate spreads less. In the same chain a 20 kΩ resistor after each inverter added 3.03 ps a stage at ff and 4.18 ps at ss, a spread of 1.38, because the resistor's 0.8 to 1.2 meets a gate capacitance that is smaller at ss than at ff.

## Fix

The four delay inverters are replaced by a 38 kΩ resistor (res_scale) from the nand into the gate of the rst inverter. The gates left in the loop, which are the nand's pull-down stack, the rst and rstb inverters, the state pull-ups and the state inverters' pull-downs, are 4-fin slvt, so that they take a small share of the width. In the PFD-only deck that loop with no resistor gives 14.3 ps at ff and 22.8 ps at ss (v-p2-1-ff, v-p2-1-ss), against 23.6 ps and 39.1 ps with the 2-fin devices (v-p1-1-ff, v-p1-1-ss). A 40 kΩ resistor adds 20.0 ps at ff and 23.6 ps at ss (v-p2-40k-ff, v-p2-40k-ss), a spread of 1.18, and 38 kΩ places the width near the middle of the window.

In two of the crossing cases the passives move against the transistors (ss with passives at 0.8, ff with passives at 1.2), and the other two run at the milder temperature, so the width stays between the two corners.

| Attempt | Change | PFD-only deck, tt / ss / ff (ps) (run folders) | Pump testbench |
|---|---|---|---|
| 1 | four slvt delay inverters replaced by 38 kΩ into the rst gate, loop gates 4-fin slvt | 38.5 / 45.2 / 33.3 (v-p3-tt, v-p3-ss, v-p3-ff) | in the window at every case, below |

The pump testbench with the new PFD gave the figures below, with the time of its lock deck.

| Case | Run folder | Reset (ps) | up / dn (ps) | Icp·R (mV) | Leak (nA) | First-comparison sign | Lock deck (s) |
|---|---|---|---|---|---|---|---|
| tt, 25 °C, 0.70 V | pump-tt-1 | 37.99 | 37.99 / 39.27 | 111.18 | 0.003 | right | 203 |
| ss, 125 °C, 0.665 V, passives 1.2 | pump-ss-1 | 44.55 | 44.55 / 46.36 | 109.07 | 0.84 | right | 245 |
| ff, -40 °C, 0.735 V, passives 0.8 | pump-ff-1 | 32.94 | 32.94 / 33.91 | 115.29 | 0.006 | right | 240 |
| ss, -40 °C, 0.665 V, passives 1.2 | pump-sscold-1 | 41.51 | 41.51 / 42.98 | 107.24 | 0.047 | right | 229 |
| ss, 125 °C, 0.665 V, passives 0.8 | pump-ssp08-1 | 36.88 | 36.88 / 38.67 | 102.81 | 3.64 | right | 223 |
| ff, 125 °C, 0.665 V, passives 0.8 | pump-ffp08-1 | 35.35 | 35.35 / 36.67 | 111.17 | 0.82 | right | 275 |
| ff, -40 °C, 0.735 V, passives 1.2 | pump-ffp12-1 | 42.35 | 42.35 / 43.33 | 115.31 | 0.067 | right | 200 |

The held-vprop deck holds no PFD, so Icp·R and the leak are the figures of the pump alone. Icp·R matches the earlier crossing runs to 0.1 mV. The leak of 3.64 nA with ss transistors and passives at 0.8 is the pump's and not the PFD's, and it has a note of its own (pump-crossing-leak.md).

The new PFD also narrows the dead zone with ff transistors and passives at 1.2, where its pulse is longer than the old one (42.4 ps against 36.0 ps). There the old PFD gave 0.010 fC for a 2 ps error against 0.043 fC expected, and its lock deck read a dead zone of 10 ps (old-ffp12-lock, the lock deck of pump-ffp12-1 with the old PFD). The new PFD reads 3 ps there and 2 ps or less at every other case.

Status: fixed
