# Control logic

The control logic (top module `iliq_ctrl`, rtl/) calibrates the ring band, closes the loop, runs the integral path of the DAC and reports lock. It is synthesisable SystemVerilog clocked by `ref_clk`, with one small counter in the `fb_clk` domain. Every output port is driven by a flop and every flop has a reset.

## Ports

| Port | Width | Direction | Function |
|---|---|---|---|
| ref_clk | 1 | in | reference clock |
| fb_clk | 1 | in | divider output |
| rst_n | 1 | in | asynchronous reset, released through a two-flop synchroniser |
| late | 1 | in | BBPD decision, 1 when the feedback is late |
| reg_we | 1 | in | register write enable |
| reg_addr | 3 | in | register address |
| reg_wdata | 16 | in | register write data |
| reg_rdata | 16 | out | register read data, registered, valid one cycle after reg_addr |
| band | 7 | out | thermometer band select, all ones for band 0, all zeros for band 7 |
| dac | 10 | out | DAC word, the top 10 bits of the accumulator |
| ratio | 3 | out | N - 16 |
| cp_en | 1 | out | pump enable |
| cp_boost | 1 | out | pump boost |
| park | 1 | out | vprop parked at vlow |
| div_rst | 1 | out | divider held while high |
| lock | 1 | out | lock declared |
| lol | 1 | out | loss of lock, sticky |
| cal_fail | 1 | out | calibration failed, loop parked |

Band k drives 7 - k ones from bit 0 upward (band 6 is 0000001). The band output is registered from the next band index, so it settles in the same cycle as the index.

## Registers

Writes and reads are synchronous to `ref_clk`. Reads return the value one cycle after the address is presented.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | ratio[2:0], mode[5:4], restart[8] | 0 | mode 0 normal, 1 integral-hold, 2 band-override (3 acts as 0), restart self-clears and reads 0 |
| 1 | band | band[2:0] | 0 | band used in band-override mode |
| 2 | gain | coarse[3:0], fine[7:4], span[11:8], wait[15:12] | 0x6258 | coarse step in codes, fine step as a right shift of one code, lock span in codes, bias wait in units of four reference cycles (0 waits one cycle) |
| 3 | status | lock[0], lol[1], cal_fail[2], ratio_refused[3], band[6:4], state[11:8] | | read only, any write clears lol and ratio_refused |
| 4 | dac | data[9:0], data[15] | 0 | read gives the DAC word, a write with data[15] set stores a preload word, a write with data[15] clear drops it |

A control write with a ratio above 4 is ignored as a whole and sets ratio_refused. A control write starts calibration again when the ratio changes, when restart is set, or when the mode changes into normal or band-override. A change into integral-hold does not.

The state field reads as follows.

| State | Name | Loop |
|---|---|---|
| 0 | bias | parked, four times the gain register's wait in reference cycles (24 after reset) |
| 1 | race reset | parked, divider held for 2 cycles |
| 2 | race | parked, divider running |
| 3 | close reset | parked, divider held for 2 cycles, new band applied |
| 4 | track | closed, not locked |
| 5 | lock | closed, locked |
| 6 | hold | locked, accumulator frozen |
| 7 | fail | parked, cal_fail set |

## Calibration

Every entry to calibration (reset, restart, a new ratio, a change into normal or band-override) parks the loop with cp_en low, park high, div_rst high, the accumulator at 0 and band 7, and waits for the bias (24 reference cycles unless the gain register's wait is changed). Then each race releases div_rst on a reference edge and counts reference edges from that edge. The feedback counter counts `fb_clk` rising edges and sets a done flop at the eighth. The reference side samples done in the first synchroniser stage at the eighth reference edge and reads the second stage two cycles later. If the feedback finished first the band is too fast, so the band steps down one and the race repeats after two cycles with div_rst high. The first band that the reference beats is kept. A loss at band 0 raises cal_fail.

The race compares 8 feedback periods with 8 reference periods only if the divider gives its first rising edge one full division after div_rst falls. A divider whose first edge comes after half a division biases the race by 1/16 of a period (6%), so the band would be one too slow.

In band-override mode the race is skipped and the band register is applied instead.

## Close and acquisition

The close holds the divider for two cycles with the new band applied, then releases div_rst, drops park and raises cp_en on one reference edge. The accumulator starts from 0 at the coarse step with cp_boost high, or from a preload word at the fine step with cp_boost low. A preload is placed in the middle of its code (word × 64 + 32) and is used by one close only.

`late` is captured on the falling edge of `ref_clk` and used at the next rising edge, because in lock the feedback edge lands on the rising edge and the BBPD output moves tens of ps after it. Each reference cycle the accumulator (16 bits, one code is 64 LSB) adds the step when late is 1 and subtracts it when late is 0, saturating at 0 and at 0xffff. The step halves at each change of sign of late until it reaches the fine step (64 >> fine, never below 1 LSB), and cp_boost drops one cycle after that.

## Range rules

While the loop tracks in normal or integral-hold mode (before the hold takes effect), the band can move once.

| Condition | Move | Next close |
|---|---|---|
| DAC word 0 for 64 consecutive cycles | band down | from 0 at the coarse step |
| DAC word 1023 for 96 cycles of a 128-cycle window | band up | from 0 at the coarse step |
| fine step reached and word below 48 | band down | preload word + 600 |
| fine step reached and word above 975 | band up | preload word - 600 |

A second move, or a move below band 0 or above band 7, raises cal_fail. A band set by band-override is never moved.

## Lock

Lock is judged over windows of 64 reference cycles that start at the close. The feedback count crosses into the reference domain as an 8-bit Gray code, sampled by two flops on the falling edge of `ref_clk`, so in lock it is sampled half a period away from the feedback edge. Lock is declared at the end of a window in which the fine step held throughout, the DAC word stayed within ±span codes of its value at the start of the window, late took both values, and the feedback count advanced by exactly 64.

After lock, loss of lock is declared on 64 consecutive cycles of one sign of late, or on a window whose feedback count is not 64. Lock drops, lol is set until the status register is written, and the loop keeps tracking, so lock can be declared again by the same window rule.

## Integral-hold

Integral-hold freezes the accumulator and the range rules once lock is declared. Before that the accumulator runs as in normal mode. In hold, loss of lock is judged by the feedback count only. When lock drops in hold the accumulator runs again until lock is declared again.

## Watchdog

A counter of 2,000 reference cycles restarts at every entry to calibration and stops when lock is declared. If it expires first, cal_fail is raised. In the fail state the loop stays parked (cp_en low, park high, div_rst high, DAC word 0) until the next entry to calibration.

## Co-simulation wrapper

`iliq_cosim` (benches/cosim/iliq_cosim.sv) wraps `iliq_ctrl` for the ngspice d_cosim model with one input vector and one output vector. In the instance's node lists the first node is the most significant bit.

| Vector | Bits |
|---|---|
| din[3:0] | rst_n, ref_clk, fb_clk, late |
| dout[26:0] | band_n[6:0], dac_n[9:0], ratio_n[2:0], cp_en_n, cp_boost_n, park_n, div_rst_n, lock, lol, cal_fail |

Outputs ending in _n are complemented, and a kit inverter on the SPICE side restores the true level. The wrapper reads `cosim.hex` from the simulator's working folder at start. Each line is a 20-bit hex word {0, addr[2:0], data[15:0]}, and a word whose top nibble is f ends the list. Three reference cycles after rst_n rises the wrapper performs one register write per reference cycle in file order, then stops. A missing or empty file, or one without an end word, stops the simulation with an error message.

`make -C rtl cosim` builds build/cosim/iliq_cosim.so with `ngspice vlnggen`. The model line is `.model ctrl d_cosim simulation="build/cosim/iliq_cosim.so"` (an absolute path is safer in a run folder).

## Verification

| Check | Command | Result |
|---|---|---|
| reset | `sh tb/reset/run.sh` | unknown_outputs = 0 |
| synthesis | `make -C rtl synth-check` | Yosys `check -assert` passes |
| lint | `make -C rtl lint` | Verilator -Wall clean apart from unused bits |
| co-simulation | `make -C rtl cosim` and a deck with ideal stimulus | race at band 7, a step to band 6, close, one range move |
