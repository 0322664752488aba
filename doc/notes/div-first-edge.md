# Divider first edge after reset

## Cause

With every flop of the chain cleared by rst, fb rose 30 input cycles after rst fell at every ratio, not N (16 to 20). The chain inserts its swallow cycles as the modulus pulse travels down from the last cell, and the second cell's mod_out, which fb was retimed from, rises before the swallows of the first and second cells. From any reset state of the chain, the first fb edge therefore came a fixed number of cycles after release, independent of the ratio.

## Fix

The third and fourth cells now leave reset with their delay flop (q2) and mod_out flop set, and the first two cells stay cleared. From this state the first count already contains the swallow cycles of every cell. The fb flop now retimes the first cell's mod_out (mod0) instead of mod1. A hold flop keeps fb high for a second input cycle, so the pulse stays 2 cycles wide for the bbpd.

The preset state gives one early mod0 pulse while the last cell's mod_out (mod3) is still high. The fb input is therefore gated with mod3b. In steady state mod3 is low during every mod0 pulse and has settled at least 3 input cycles before it, so the gate adds no timing path.

| Cell | q1 | q2 | mod_out |
|---|---|---|---|
| xc1, xc2 | 0 | 0 | 0 |
| xc3, xc4 | 0 | 1 | 1 |

The hold and fb flops are cleared, so fb is low while rst is high.

tspc23 gained two ports for this (clk mod_in mod_out p out rst clr set vdd vss). rst clears q1, clr clears q2 and mod_out, and set presets them. The preset only pulls q2b and mod_outb low and relies on b2 and b3 precharging, so set must be asserted while the cell's clock is low. That holds in xc3 and xc4 because their clocks come from cleared q1 outputs.

The div testbench prints first_edge_cycles_r0 and first_edge_cycles_r4 as the input rising edges from the fall of rst up to fb's first rising edge, and it fails a sweep point whose first edge is not exactly N. It also fails if fb rises while rst is high.

Fixed: xc3 and xc4 leave reset preset, and the div bench fails a point whose first edge is not N.
