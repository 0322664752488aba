# idac: sizing the segmented DAC for the mismatch case

spice/idac.sp is still the binary DAC in weak inversion of design review R17. A segmented DAC was built and sized in three attempts, and none of them meets the mismatch row together with the settling of a reference cycle. This note gives the design that was tried, the limits that decide its size, and the attempts.

## Design tried

The upper three bits select eight unary units of 128 LSB, and the lower seven bits divide the next unit.

| Part | Devices | Function |
|---|---|---|
| Reference and units | 9 | rvt, 150 nm, strong inversion, mirrored from ibias |
| Unit steering | 40 | merged tree on code9 to code7: each unit out to node y, into the divider at node x as the next unit, or dumped to vdd |
| Divider | 12 | seven parts of 16 LSB, binary legs of 8 to 1 LSB and a dumped leg, weak inversion with the gates on idac, so that x follows the tail's input |
| Part steering | 29 | merged tree on code6 to code4 for the parts, a switch pair for each leg |
| Regulator | 9 | a copy of x at the divider's current density, and a five-transistor amplifier that holds y at the copy through a series device into idac |
| Complements | 20 | one inverter a code line |

A carry of the upper bits moves the next unit from the divider to y, so the step is the dumped leg's share of that same unit and is positive by construction. The units need not match closely, but each unit must draw the same current at y as it did at x. With 128 LSB a unit, a drain difference of 1 mV moves the carry by 0.03 to 0.07 LSB. Without the regulator, y sits at the tail's input and x about 0.12 V below it, which gives 1.5 to 2.5 LSB at every unit carry.

## Limits

The tail's input is between 0.32 V (ss at full scale) and 0.41 V (ff at zero). The units need about 0.2 V at x, and the divider needs 3 to 4 VT between x and the tail's input, so it must be in weak inversion, where the σ rule gives a share spread of 0.95 over the root of the fin count. The 16-LSB carries of the divider, a part against the four binary legs, then spread by about √(28/K) LSB with K fins an LSB.

The divider's common node x has a time constant of its source capacitance over the next unit's gm, about K × 5 ps, and every change of the lower bits disturbs it through the legs' drains. With K = 100 the 511 to 512 step settles within half an LSB in 4.6 ns, and with K = 400 it does not settle within 7 ns. Matching wants K = 400, settling wants K = 100.

The regulator's offset sets the spread at the unit carries. A 128-fin input pair with a 32-fin load gives about 0.3 LSB with 500 nm units and 0.5 LSB with the more sensitive 150 nm units.

## Mismatch case of the bench

The idac bench draws one delvtrand for every device of the DAC from the netlist under test, with σ = 25 mV/√nfin, for the fixed seeds 1 to 16. The values come from a Park-Miller generator in awk, so every awk gives the same draws. Each seed is a deck of its own, with the bias from an ideal source at the current that the nominal deck measured, and the tail's input as the load. Each word is an operating point, since the DAC has one (the decoder of the earlier trial had none). The carries read are every multiple of 16 and the carries into bits 1 to 3 within the first 16 words of every 128, 87 a seed.

| Figure | Meaning |
|---|---|
| idac_mismatch_sigma_mv_one_fin | σ of delvtrand for one fin (mV) |
| idac_mismatch_seeds | seeds run |
| idac_mismatch_carries | carries read a seed |
| idac_mismatch_monotonic | 1 if every step read is positive over all seeds |
| idac_dnl_worst_lsb | largest DNL magnitude over seeds and carries, in each seed's own LSB |

With the present DAC the sixteen decks take 53 to 59 CPU seconds at each corner, against 118 to 141 s for the nominal deck. The present DAC gives a worst DNL of 73.7, 54.4 and 96.5 LSB at tt, ss and ff, and is not monotonic (runs bench-tt, bench-ss, bench-ff, and signoff-tt from `signoff sim` with the same figures).

## Attempts

The table is at tt. Every run has 16 fixed seeds, delvtrand on every device of the DAC with σ = 25 mV/√nfin, 87 carries a seed (every multiple of 16, and 2, 4 and 8 in the first 16 words of each unit).

| Attempt | Run folders | Divider fins an LSB | Units | Worst DNL (LSB) | Monotonic | Spread at unit, part and leg carries (LSB) | Settling (ns) | Devices |
|---|---|---|---|---|---|---|---|---|
| 1 | a1-tt | 100 | 50 fins, 500 nm, slower regulator | 2.307 | no | 0.29, 0.46, 0.32 | 5.35 | 119 |
| 2 | att2-tt, att2-static | 400 | 21 fins, 150 nm | 1.663 | no | 0.44, 0.26, 0.17 | not within 7 | 119 |
| 3 | att3-tt, att3-ss, att3-ff | 100 | 21 fins, 150 nm | 1.971 | no | 0.53, 0.47, 0.31 | 4.61 | 119 |

Attempt 2 failed the bench's settling check, so its mismatch case was run from the same script on the netlist alone (att2-static). Attempt 3 at the other corners gave a worst DNL of 1.933 and 2.058 LSB at ss and ff, settling in 4.26 and 5.51 ns, and 109.3 µW at ss, over the block's 100 µW. Its LSB is 1.1% to 2.8% below the present DAC's (102.21, 117.56 and 84.42 nA against 103.66, 120.93 and 85.38 nA at tt, ss and ff), and so is its full scale. The netlists are in each run folder as idac_under_test.sp, and attempt 1's as cells.spice.

Two side trials are not in the table. Stacks of four gates in the divider legs at 100 fins a gate should match as 400 fins with the node capacitance of 100, but the stacks' inner nodes settle slower still (32 LSB left 8 ns after the 0 to 1 step). Wide slvt switches leak 0.67 µA at code 0 at ss, 125 °C, from nodes that a dumped unit pulls near ground; the switches are lvt and the dumped drains are held near 0.4 V.

## Fourth attempt

The netlists of attempts 1 to 3 were kept only in their run folders, which no longer exist, so attempt 3 could not be placed in the IP as it stood. It was rebuilt from the description above (scratch folder build/scratch/seg4-tt, netlist idac_under_test.sp, 163 devices), with three changes: 42-fin units of 150 nm against a 30-fin reference, so that the units sit further into saturation; series pads of switches gated by vdd, so that every path from a unit to y or x passes three switches; and a pmos series device of 384 fins under a regulator with a 128-fin lvt pair and 32-fin loads, both 150 nm long.

Operating points at tt with 10 µA into the reference and the tail's input as load gave a full scale of 105.2 µA, against the binary DAC's 106.0 µA. The 511 to 512 step was 0.35 LSB, because y sat 2.6 to 2.9 mV under x and x itself fell 1.9 mV across the carry, while the unit's current moves by about 0.064 LSB a millivolt of drain (a 42-fin 150 nm unit at 0.2 V gives 6.6 nA/mV). Inside the unit the binary legs gave steps of only 0.06 to 0.07 LSB between 496 and 511, and the step from 506 to 507 was negative (-0.19 LSB), so the divider does not divide as drawn, and the cause was not found.

Each operating point of this netlist took about 1.5 s against about 20 ms for the binary DAC, with dynamic gmin stepping at every word, and a DC sweep of the word from its previous solution stopped on gmin and source stepping near word 51. The mismatch case of the bench, 16 seeds of some 174 words, would take about 70 minutes a corner at that rate. The attempt was stopped there and the binary DAC stays in the IP.

| Attempt | Folder | Full scale (µA) | 511 to 512 step (LSB) | y less x at 511 and 512 (mV) | Steps 497 to 511 (LSB) | Time an operating point |
|---|---|---|---|---|---|---|
| 4 | build/scratch/seg4-tt | 105.2 | 0.35 | -2.6, -2.9 | 0.06 to 0.07, one at -0.19 | 1.5 s |

## What would meet the row

At the 100 fins an LSB of attempt 3, the divider holds ±1 LSB only with 31 unary parts of 4 LSB and two binary legs, together with a regulator pair some four times wider. That adds about 90 devices to the 119 above and is not expected to settle faster than attempt 3, which is already above a reference cycle. A faster divider node needs fewer fins an LSB, which the σ rule does not allow. The earlier estimate for a classic segmented DAC with strong-inversion stacks was some 4,500 devices.

The device count sets the loop decks' time. The whole-loop netlist has about 960 devices, of which the present DAC is 51. The DAC alone, 100 ns at a 3 ps step with ten words, took 18.5 CPU seconds with the present 51 devices and 34.7 s with the 119 of attempt 3 (run folder cpu; an earlier pair on a busier machine gave 18.6 and 48.9 s).

Status: open (pending idac-segmented). Four attempts are recorded, and the best worst DNL over the 16 seeds is still attempt 2's 1.663 LSB, or attempt 3's 1.971 LSB among those that settle.
