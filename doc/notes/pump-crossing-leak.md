# Pump leakage with cp_en low at the slow crossing

With ss transistors at 125 °C, 0.665 V and passives at 0.8, the held-vprop deck reads 3.64 nA into vprop while cp_en is low (pump-ssp08-1), against the 1 nA that the leak is held to. The same figure is 0.84 nA at ss (pump-ss-1), 0.82 nA with ff transistors at 125 °C and passives at 0.8, and under 0.07 nA in the cold cases. The deck has no PFD, so the change to the reset delay did not move it.

While the pump is disabled every unit runs into the dummy branch, the boost units included, so about 100 µA at tt flows through one 8-fin dummy switch on each side. The switch drops that current across itself, and the off output switch beside it sees the same drop between its source node and vprop. The drops read in the leak window are below.

| Case (run folder) | Unit current (µA) | psrc above vprop (mV) | nsrc below vprop (mV) | Leak (nA) |
|---|---|---|---|---|
| ss, passives 1.2 (leak-ss) | about 83 | 206 | 148 | 0.84 |
| ss, passives 0.8 (leak-ssp08) | about 110 | 255 | 190 | 3.64 |

With passives at 0.8 the bias gives about 40% more current (Icp·R is held, so Icp follows 1/res_scale), and the higher drain voltage of the lvt output switch at 125 °C raises its leakage about four times. The up side leaks more, so the net current flows into vprop.

The leak could be cut by wider dummy and output switches, or by running the boost units into the dummy branch only under cp_boost. The first costs injection at every steering edge and the second reopens the settled start under cp_boost (see the note on the first comparison), so neither was made here.

Status: open (pump-crossing-leak)
