# Loop model and logic testbench

The loop model in model/ is an event-driven C++17 simulation of the ring PLL around the Verilated controller (rtl/iliq_ctrl.sv). Events are reference edges, ring edges and divider edges. Between events the pump current is constant, so the proportional node and the ring phase are integrated in closed form and every edge time is solved by Newton iteration on the exact phase.

## Blocks

| block | behaviour |
| --- | --- |
| ring | f = f_bottom(band) · (1 + g_dac · word / 1023) · (1 + kvco_rel · (vprop − vlow)) |
| pump and propnode | Icp (times boost under cp_boost) into r to vrest in parallel with c to ground, gated by cp_en |
| park | holds vprop at vlow exactly |
| PFD | up on the reference edge, down on the feedback edge, both cleared pfd_reset after the second |
| divider | N = 16 + ratio, rising output at the N-th ring edge after release, falling at the N/2-th, held and cleared while div_rst is high |
| BBPD | late when the reference is high at the feedback edge plus bbpd_offset |
| controller | the Verilated iliq_ctrl, clocked on both edges of ref_clk and fb_clk |

The BBPD output is given to the logic just after the feedback edge, as its flop would, so the logic first sees a new late at the following edge. Register writes are presented before a reference rising edge and removed after it. Read data is registered in the logic, so a read holds the address for two reference cycles. The logic's reset is synchronised, so writes are held until four cycles after rst_n rises.

## Tables

Tables are read from a text file of `name value` or `name,value` lines, and any name not in the file keeps its built-in value. The built-in values are the loop budget at typical, not measurements, until the block testbenches supply a file.

| name | budget value | unit |
| --- | --- | --- |
| fref | 250e6 | Hz |
| f_bottom0 to f_bottom7 | 2.8e9 · 1.1^band | Hz |
| g_dac | 0.16195 (band span of 1.7 steps from word 0 at vlow to the full word at vrest) | |
| kvco_rel | 1.0 | 1/V |
| vrest, vlow | 0.35, 0.338 | V |
| icp, boost | 25e-6, 4 | A |
| r, c | 4.5e3, 0.8e-12 | Ω, F |
| pfd_reset | 40e-12 | s |
| bbpd_offset | 0 | s |

## Results

`make -C model loop` builds build/model/iliq-loop, which runs one channel and prints the figures below. `--ratio`, `--time`, `--tables` and `--trace` (a CSV file of phase error, vprop, band and word at every feedback edge) are accepted.

| figure | meaning |
| --- | --- |
| divide_ratio | N at the end of the run |
| lock_time_ns | from reset release to the first feedback edge of the final run of at least 32 edges within 10 ps of the reference |
| band, word | band and DAC word at the end |
| final_error_ps | last feedback edge minus the nearest reference edge |
| lock, lol, cal_fail | logic flags at the end |

`make -C model test` checks the proportional node and its phase integral against a fine RK4 solution, the ring edge solver, the divider count and hold, the divider period inside the loop, the BBPD decision 1 ps either side of the reference edge, and table loading. It prints `N passed, M failed`.

## Logic testbench

`sh tb/logic/run.sh [TABLES]` from the project root builds build/logic/logic_bench and runs the cases below. Each case prints `case NAME: pass` or `case NAME: FAIL reason` on stderr, with a detail line, and the bench ends with `failures` and `cases` on stdout. Setting ILIQ_MARKS prints every change of band, div_rst, lock and cal_fail for the step-down and override cases.

| case | setup | pass condition |
| --- | --- | --- |
| lock_n16 to lock_n20 | default tables, 4 µs | lock, no cal_fail, band as predicted from the tables, lock time under 2 µs |
| race_edge | band 7 frequency set so the 8th feedback edge after release lands 1 ps before, then 1 ps after, the 8th reference edge | band 6, then band 7, after the first race |
| step_down | N = 18, channel 0.95 % above the band 5 bottom at vlow (so 0.25 % below it at vrest) | lock in band 4 after exactly one band move |
| range_low | N = 16, band 0 bottom 5 % above the channel, 12 µs | cal_fail, lock never asserted |
| range_high | N = 20, band 7 top 5 % below the channel, 12 µs | cal_fail, lock never asserted |
| unreachable_override | N = 16 locked, then band 0 forced by override, 12 µs | cal_fail, no lock, band 0 |
| integral_hold | N = 16 locked, hold entered, then ratio 1 written in hold | no lock drop or recalibration in hold, then recalibration, lock at N = 17 in the predicted band, word moving, phase within 10 ps |
| ratio_refused | ratio 1, then 5 written | control unchanged, ratio_refused set, ratio output 1 |

The race compares eight feedback periods with eight reference periods from a ring phase that is arbitrary at release, so it resolves one ring cycle in 8N (0.6 % to 0.8 %). A band whose bottom lies closer than that below a channel can be kept or stepped over, and the step-down case is placed outside that region for this reason.
