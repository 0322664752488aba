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
| dac | 10 | out | DAC word, the accumulator's code with its fraction dithered in while the loop tracks |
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
| 2 | gain | coarse[3:0], fine[7:4], track[11:8], wait[15:12] | 0x6958 | coarse step in codes, fine and tracking steps as right shifts of one code, bias wait in units of four reference cycles (0 waits one cycle) |
| 3 | status | lock[0], lol[1], cal_fail[2], ratio_refused[3], band[6:4], state[11:8] | | read only, any write clears lol and ratio_refused |
| 4 | dac | data[9:0], data[15] | 0 | read gives the accumulator's code without the dither, a write with data[15] set stores a preload word, a write with data[15] clear drops it |
| 5 | step | step[9:0] | 600 | band step in codes, the preload distance of a band move |

A control write with a ratio above 4 is ignored as a whole and sets ratio_refused. A control write starts calibration again when the ratio changes, when restart is set, or when the mode changes into normal or band-override. A change into integral-hold does not, but it restarts the watchdog like every other mode change.

The state field reads as follows.

| State | Name | Loop |
|---|---|---|
| 0 | bias | parked, four times the gain register's wait in reference cycles (24 after reset) |
| 1 | race reset | parked, divider held for 2 cycles |
| 2 | race | parked, divider running |
| 3 | close reset | parked, divider held for 2 cycles, new band applied |
| 4 | track | closed, not locked |
| 5 | lock | closed, locked |
| 6 | hold | integral-hold with the accumulator frozen, locked or not |
| 7 | fail | parked, cal_fail set |

## Calibration

Every entry to calibration (reset, restart, a new ratio, a change into normal or band-override, and a loss of lock in normal mode) parks the loop with cp_en low, park high, div_rst high, the accumulator at 0 and band 7, and waits for the bias (24 reference cycles unless the gain register's wait is changed). Then each race releases div_rst on a reference edge and counts reference edges from that edge. The feedback counter counts `fb_clk` rising edges and sets a done flop at the eighth. The reference side samples done in the first synchroniser stage at the eighth reference edge and reads the second stage two cycles later. If the feedback finished first the band is too fast, so the band steps down one and the race repeats after two cycles with div_rst high. The first band that the reference beats is kept. A loss at band 0 raises cal_fail.

The race compares 8 feedback periods with 8 reference periods only if the divider gives its first rising edge one full division after div_rst falls. A divider whose first edge comes after half a division biases the race by 1/16 of a period (6%), so the band would be one too slow.

In band-override mode the race is skipped and the band register is applied instead.

## Close and gears

The close holds the divider for two cycles with the new band applied, then releases div_rst, drops park and raises cp_en on one reference edge. The accumulator (20 bits, one code is 1,024 LSB) starts in the coarse gear with cp_boost high, from 0 after a race and from the preload word after a band move. This holds in normal mode whatever the dac register stores, because a stored word is used only in band-override and integral-hold. A preload is placed in the middle of its code (word × 1024 + 512). A preloaded close leaves park low while the divider is held, so vprop starts from rest instead of vlow, because parking it would step the ring by vrest - vlow at the close.

`late` is captured on the falling edge of `ref_clk` and used at the next rising edge, because in lock the feedback edge lands on the rising edge and the BBPD output moves tens of ps after it. Each reference cycle the accumulator adds the step when late is 1 and subtracts it when late is 0, saturating at 0 and at 0xfffff.

| Gear rule | Value |
|---|---|
| coarse step | gain coarse field, 8 codes after reset |
| fine step | one code shifted right by the gain fine field, 1/32 code after reset, never below 1 LSB |
| tracking step | one code shifted right by the gain track field, 1/512 code after reset, never below 1 LSB, used only after lock |
| sign changes ignored after a close | 32 cycles |
| dwell in a gear before it can halve | 8 cycles |
| halving | at a change of sign of late once the two rules above allow it, down to the fine step before lock, and after lock down to the tracking step or the fine step, whichever is smaller |
| cp_boost | dropped one cycle after the step falls below one code, raised again whenever the step returns to the coarse gear |

The fine step gates lock and is the floor of the gears until lock is declared. Only then does the halving go on to the tracking step, which sets the integral path's gain in lock. A tracking step reached before lock leaves an offset in place for thousands of cycles (3.5 codes take about 1,800 cycles at 1/512 code) while the proportional path carries 20 ps or more. If lock is lost in band-override, where the loop keeps tracking, the step returns to the fine step. At 1/32 code the bang-bang path follows 2 ps of reference modulation up to several MHz and adds 2 to 4 dB of peaking to the jitter transfer, while at 1/512 code it stays well below the proportional path (model-bandwidth.md). A lock gate at the tracking step itself would hold the flag back by about 0.5 µs.

cp_boost is dropped below one code rather than at the fine step because the boosted pump's current with both sides on is far from zero in the measured tables (-34 µA at tt and +90 µA at ff, at vrest), which moves vprop by 1 to 3 mV in lock. Under boost the word therefore settles about ten codes away from its plain-pump value, and the fine gear took over 1 µs to cover them (model-lock-time.md).

The DAC word leaves the logic with the accumulator's 10 fraction bits dithered in by a first-order sigma-delta, so the ring sees the fraction on average instead of whole-code steps of about 0.8 ps of phase a reference cycle. The modulator runs only while the accumulator runs, so a close, a hold and the fail state show the plain code, and the first cycle after a close shows the preload word itself. A carry is dropped at the top code, so the word never wraps. It needs no guard at 0, since the dither only adds. The range rules, the dac register and the lock detector use the plain code.

A close from a word stored in the dac register is made only in band-override and integral-hold. It starts at the fine step with no blanking and no dwell, because such a word is expected to be near lock, and cp_boost stays high until the first change of sign or for 16 cycles. A stored word that is far off shows before lock as a run of 48 cycles of one sign, or as a slipped cycle (a window whose feedback count is not 64) where the error lies beyond the proportional path's reach. Either sends the close back to the coarse gear from its current word, with the blanking, dwell and cp_boost of any other close. The first window after a close is not judged for a slip, because the divider starts with it and its count comes up short. The stored word is used by one close only, and a close in normal mode leaves it in the register.

## Range rules

While the loop tracks in normal mode and lock has not been declared, the band can move once. Every move closes again in the coarse gear.

| Condition | Move | Preload of the next close |
|---|---|---|
| DAC word 0 for 64 consecutive cycles | band down | band step |
| DAC word 1023 for 96 cycles of a 128-cycle window | band up | 1023 - band step |
| step below one code and word below 48 | band down | word + band step |
| step below one code and word above 975 | band up | word - band step |

A second move, or a move below band 0 or above band 7, raises cal_fail. A band set by band-override is never moved, and no band moves in integral-hold. After lock the edge rows of this table are replaced by the loss of lock at the edge margin below.

## Lock

Lock is judged over windows of 64 reference cycles that start at the close. The feedback count crosses into the reference domain as an 8-bit Gray code, sampled by two flops on the falling edge of `ref_clk`, so in lock it is sampled half a period away from the feedback edge. Lock is declared at the end of a window in which the fine step held throughout, the feedback count advanced by exactly 64, and no run of one value of late was longer than 32 cycles. A run is counted across window boundaries.

Loss of lock is judged on three rules, which apply by mode as in the table below: a window whose feedback count is not 64, 256 consecutive cycles of one value of late, and a word within 48 codes of either end (below 48 or above 975). At the tracking step the integral path is too slow to break a run, so a reference wander that the proportional path follows leaves runs of up to half its period. With the measured tables and 2 ps of modulation the longest runs came to 115 cycles near 1 MHz at ss (N = 20) and under 80 at tt and ff, and with a rule of 64 cycles the modulation set lol at tt and ss and regeared the loop, which showed as points of 4 to 19 dB in the jitter transfer. A 2% reference frequency step is then reported after about 1 µs.

| Mode | Loss of lock judged on | After a loss |
|---|---|---|
| normal | count, sign run and edge margin | calibration again from the bias wait and the race |
| band-override | count and sign run | the loop keeps tracking from the fine step, only the watchdog restarts |
| integral-hold | count only | the accumulator stays frozen, only the watchdog restarts |

Every loss of lock sets lol, which stays set until status is written. Lock falls otherwise only at a requested calibration (reset, restart, a new ratio or a mode write), because the band rules act only before lock. In normal mode a die that drifts out of its band after lock therefore recovers through a new race with lol raised, and it ends in cal_fail only when no band reaches the channel. An override may settle at any word, so the edge margin is not judged there.

In integral-hold the frozen word leaves a static phase error of up to one DAC code, about 6 ps with the budget tables, so late keeps one value in a good hold and the sign run cannot be used there. A drift that the proportional path holds keeps lock in hold (a 0.1% reference step gave a static error of 40 ps). A drift that it cannot hold slips cycles and loses lock on the count. Lock cannot be declared again with a frozen word, so the watchdog ends such a hold in cal_fail.

## Watchdog

A counter of 2,000 reference cycles runs whenever lock is low. It restarts from 0 at every entry to calibration, at every mode change and at every loss of lock, and it is held at 0 while lock is high. If it expires, cal_fail is raised. In the fail state the loop stays parked (cp_en low, park high, div_rst high, DAC word 0) until the next entry to calibration, so the sequencer ends in lock or in cal_fail after reset and after any later disturbance.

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
| logic bench | `sh tb/logic/run.sh [TABLES]` | failures (the logic_bench row), cases, and a `miss:` line for each failing case |
| reset | `sh tb/reset/run.sh` | unknown_outputs (the logic_reset row) |
| synthesis | `make -C rtl synth-check` | Yosys `check -assert` passes, cell, open-flop and latch counts |
| lint | `make -C rtl lint` | Verilator -Wall clean apart from unused bits |
| co-simulation | `make -C rtl cosim` | build/cosim/iliq_cosim.so |

The logic bench runs the Verilated logic as the controller of the loop model (model/), with the model's budget tables unless a table file is given. Every case that ends in lock checks that lock is held at the end in the expected band and ratio, that the phase has stayed within 10 ps from a point no later than 2 µs after the start of the case, that the lock flag rose within 2 µs, and that cp_boost was low when it rose. Setting ILIQ_MARKS prints every change of band, div_rst and flags for the cases that dump them.

| Case | Setup | Pass condition |
|---|---|---|
| lock_n16 to lock_n20 | each channel from reset | lock in the band predicted from the tables |
| race_edge | band 7 set so that the 8th feedback edge after release lands 1 ps before, then 1 ps after, the 8th reference edge | band 6, then band 7, after the first race |
| step_down | N = 18, channel 80% of the way from the band 5 bottom at vlow to its bottom at vrest | lock in band 4 after one band move, new close from word 600 |
| step_register | as step_down with the band step written to 300 | lock in band 4, new close from word 300 |
| placements_gain80, _gain100, _gain120 | every channel at 12 placements over one band step, DAC gain at 80, 100 and 120% of the tables | every placement settled and its lock flag raised within 2 µs, with cp_boost low at the flag |
| placements_gain100_pump76 | as above with the pump current at 76% (bandwidth near 2.5 MHz with the budget's 3.3 kΩ) | as above |
| range_low, range_high | N = 16 with band 0 5% above the channel, N = 20 with band 7 5% below it | cal_fail, no lock, loop parked |
| unreachable_ratio | band 7 top 5% below N = 20, locked at N = 16, then ratio 4 written | cal_fail within the watchdog, no lock |
| registers | reset values, then writes to gain, band and step | gain 0x6958 and step 600 at reset, written fields read back |
| dither_zero | the step_down channel, whose word pins at 0 in band 5 | at least 16 samples at word 0, then the word within 16 codes of 0 until the band moves |
| dither_top | N = 20 locked at word 950 of band 7, then a 3% reference frequency step | at least 16 samples at word 1023, then the word within 16 codes of 1023 until cal_fail, and cal_fail (a listed miss, logic-dither-top.md) |
| dither_top_override | as dither_top in band-override, locked at word 1000 | as dither_top, with lol |
| dither_lock | N = 17 locked, the last 200 cycles of a further 1 µs | the DAC word within two neighbouring codes of the dac register's word, and at least 20 changes |
| ratio_refused | ratio 1 locked, then ratio 5 with restart | control, ratio output and loop unchanged, ratio_refused set and cleared by a status write |
| restart_from_lock | N = 16 locked, restart | a new race and lock |
| restart_from_fail | band 0 forced at N = 16 until cal_fail, then the right band and restart | lock |
| restart_late | band 0 forced at N = 16, restart about 150 cycles before the watchdog would expire | lock, no cal_fail |
| watchdog_mode_change | band 0 forced at N = 16, integral-hold written 1,500 cycles after the close | no new calibration, cal_fail 2,000 cycles after the write |
| override_lock | N = 19 with the predicted band forced | lock with no race |
| preload_close | as override_lock with the settled word of an earlier run stored | cp_boost high two cycles after the close and low after twenty, the word within one code in the pull-in, lock |
| stored_word_off13, stored_word_off600 | as override_lock with the settled word plus 13 or 600 codes stored | the close from the stored word, lock within 2 µs, no race |
| stale_stored_word | word 900 stored, then N = 18 in normal mode | the close after the race from word 0, at least 24 codes up in its first 12 cycles, lock |
| stale_late | as override_lock with the settled word stored, locked, then the word stored again and a restart, run twice with late held low and then high from the restart until the pump opens | the boost after the second close ends, and lasts as many comparisons in both runs |
| override_in_margin | N = 17 in band-override at band 5, the channel at word 995 | lock declared once and held to 12 µs with the word above 975, no lol |
| unreachable_override | N = 16 locked, then band 0 forced | cal_fail within the watchdog, no lock |
| override_slipping | N = 20 locked, then band 0 forced (a slip every few cycles) | cal_fail within the watchdog, no lock |
| override_step | N = 16 locked in band-override, then a 6% reference frequency step | lol, no new lock, cal_fail 2,000 cycles after the lol |
| lol_phase_step | N = 16 locked, then a reference phase step of 1.5 periods | lol with lock dropping, lock again within 2 µs, lol held until a status write clears it |
| lol_frequency_step | as above with a 2% reference frequency step | as above |
| integral_hold | N = 16 locked, hold entered, then ratio 1 written in hold | no lock drop, no recalibration, state 6 and the word fixed in hold, then a new calibration and lock at N = 17 |
| hold_drift_small | N = 16 locked, hold, then a 0.1% reference frequency step | lock held, no lol, no new lock, no cal_fail |
| hold_drift | as above with a 15% step | lol, word and band fixed, no new lock, cal_fail 2,000 cycles after the lol |
| hold_one_sign | N = 16 locked, hold, then a 0.05% reference frequency step | a run of one sign over 1,000 cycles, lock held, no lol, no cal_fail |
| drift_after_lock | N = 18 locked at word 99 of band 4, then the ring raised by 1.2% over 400 µs | lol with lock dropping at the edge margin (word 32 to 48), a new race, lock in band 3 within 2 µs of the lol, no cal_fail |
| mode_A_to_B | N = 17 locked in mode A, then mode B, for every pair of the four mode codes | a new calibration exactly when B is normal or band-override and differs from A (3 counted as 0), otherwise lock kept, state 6 in hold, lock at the end |
| reset_in_bias to reset_in_fail | reset pulled for three cycles in each of the eight states | every output at its reset value during reset, then lock at N = 16 from the release |

The reset test runs in Icarus with a divider stand-in half a percent slower than the reference and a pseudo-random late. It pulls reset once from an unknown level and four more times during the run (in the race, in tracking, in band-override with a preload and in the fail state after the watchdog), off the clock edges. It checks every output at both edges of `ref_clk` from the first reset on, and at each assertion and release, and it counts a bit that is X or Z, or an output away from its reset value during reset, as an unknown output.
