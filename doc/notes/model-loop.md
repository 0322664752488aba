# Loop model and logic testbench

The loop model in model/ is an event-driven C++17 simulation of the ring PLL around the Verilated controller (rtl/iliq_ctrl.sv). Events are reference edges, ring edges, divider edges and the ends of PFD pulses. Between events the pump current is constant, so the proportional node and the ring phase are integrated in closed form and every edge time is solved by Newton iteration on the exact phase.

## Blocks

| block | behaviour |
| --- | --- |
| ring | f = f_bottom(band) · (1 + dac_gain(band) · dac_fraction(word)) · (1 + trim_gain(band) · (vprop − vlow)) |
| DAC | dac_fraction(word) is the DAC current above word 0 as a share of its full-scale step, interpolated in the DAC table |
| pump and propnode | the one-sided current of the pump table at the present vprop (plain or boosted) while one side is on, none while both are on, and at the end of each comparison the charge table's remainder, below; into r to vrest in parallel with c to ground |
| park | holds vprop at vlow exactly |
| PFD | up on the reference edge, down on the feedback edge, both cleared pfd_reset after the second; held in reset while cp_en is low. pfd_offset is not applied, since the charge table holds it |
| divider | N = 16 + ratio, rising output at the N-th ring edge after release, falling at the N/2-th, held and cleared while div_rst is high |
| BBPD | late when the reference is high at the feedback edge plus bbpd_offset |
| reference | rising edges every 1/fref, delayed by sinusoidal phase modulation, a phase step and a frequency step, each from a given time |
| controller | the Verilated iliq_ctrl, clocked on both edges of ref_clk and fb_clk |

The PFD samples cp_en as it stood before each edge. The reference edge at which the sequencer closes the loop therefore pumps nothing, as in the circuit, and the first comparison after a close is the next pair of edges (design review R21).

A comparison of net width w, the feedback edge less the reference edge, puts the charge

q(w, v) = i(w, v) · |w| + Δq(w) · s(v)

into vprop, with i the leading side's one-sided current at vprop = v, which the intervals between events deliver, and Δq(w) the charge table's charge less that current over w at vrest, interpolated between the two probes and held beyond them. It lands on c when the PFD resets. The scale s(v) is the sum of the up and down currents at v over their sum at vrest as loaded, so that Δq follows vprop as the pump table does and follows currents scaled after loading, as the logic testbench scales them. The plain and boosted tables each have their own probes.

The pump current is taken at the vprop of the start of each interval between events. Ring edges are at most a few hundred picoseconds apart, so vprop moves by well under a millivolt within one interval.

The BBPD output is given to the logic just after the feedback edge, as its flop would, so the logic first sees a new late at the following edge. Register writes are presented before a reference rising edge and removed after it. Read data is registered in the logic, so a read holds the address for two reference cycles. The logic's reset is synchronised, so writes are held until four cycles after rst_n rises.

## Reference

The members of `Loop::reference` may be set before a run or between calls to `run_until`. A shift only moves edges at or after its own time, so edges already simulated never move. Positive values delay the reference.

| member | meaning | unit |
| --- | --- | --- |
| modulation_amplitude, modulation_frequency | sinusoidal delay of the edges, peak | s, Hz |
| modulation_start, modulation_stop | the modulation is zero outside this span | s |
| phase_step, phase_step_time | constant delay of every edge from that time | s |
| frequency_step, frequency_step_time | relative change of the frequency from that time (0.02 is 2% faster) | |

`iliq-loop` accepts the same as `--modulation`, `--modulation-frequency`, `--modulation-start`, `--phase-step`, `--phase-step-time`, `--frequency-step` and `--frequency-step-time`.

## Tables

A table is a text file of `name value` or `name,value` lines, where `#` starts a comment. Every name below must be present exactly once, and no other name is accepted. A value that is not a number, is not finite, or follows a second value on its line is refused. Quantities that can only have one sign must be positive: frequencies, r, c, pfd_reset, trim_step, the one-way pump currents and the DAC current above word 0. Offsets, node voltages, the pump's mismatch current with both sides on, the charge table and the DAC current at word 0 may be zero or negative (design review R25, R29). The pump's vprop points must rise, the DAC's full-scale current must exceed its word-0 current, and each charge table's two widths must lie either side of zero with the charge rising from the first to the second.

| name | meaning | unit |
| --- | --- | --- |
| fref | reference frequency | Hz |
| vrest, vlow | the bias's two vprop levels | V |
| r, c | proportional node | Ω, F |
| pfd_reset | time both PFD outputs are on at zero phase | s |
| pfd_offset | up time less down time at zero phase at the pins | s |
| bbpd_offset | the BBPD reads late once fb follows ref by more than minus this | s |
| trim_step | vprop above vlow for the f_trim points | V |
| f_bottom0 to f_bottom7 | ring at word 0, vprop at vlow | Hz |
| f_top0 to f_top7 | ring at word 1023, vprop at vlow | Hz |
| f_trim0 to f_trim7 | ring at word 0, vprop at vlow + trim_step | Hz |
| idac_w0, _w1, _w2, _w4, ... _w256, _w511, _w512, _w768, _w1023 | DAC current at that word | A |
| pump_v0 to pump_v3 | vprop points of the pump table | V |
| icp_up, icp_down (0 to 3) | pump current with one side on, magnitude | A |
| icp_both (0 to 3) | pump current into vprop with both sides on | A |
| icp_boost_up, icp_boost_down, icp_boost_both (0 to 3) | the same under cp_boost | A |
| charge_width0, charge_width1 | net width of the plain charge probes, fb less ref at the pins | s |
| charge0, charge1 | charge into vprop held at vrest in one plain comparison of that width | C |
| charge_boost_width0, _width1, charge_boost0, charge_boost1 | the same under cp_boost | s, C |

The both-on entries are measured and printed but no longer used by the model.

`budget_entries()` gives the loop budget at typical in the same form (band steps of 10% from 2.8 GHz, a band span of 1.7 steps, a trim gain of 1/V, Icp of 25 µA and four times that boosted, r and c of 3.3 kΩ and 0.8 pF). It is used by the logic testbench and by tests, never by the model bench.

## Model bench

`benches/model/run.sh` measures every table entry at its corner and then runs `build/model/iliq-figures` on the table. Every deck includes the corner's header and the block netlist, takes its bias currents from the bias block, and runs the reference periodic from t = 0. The bias settles once, in a deck with the pump, propnode, DAC and tail on its outputs and a 100 Ω resistor for the ring's draw. The decks that follow start from that state.

| deck | what it applies | what the table takes from it |
| --- | --- | --- |
| settle | 160 ns from reset, parked | the bias's node voltages, for the decks below |
| blocks | 14 DAC words of 6 ns into the tail's input; vprop held at vrest − 12 mV, vrest, vrest + 50 mV and vrest + 100 mV, plain and boosted, with a both, an up and a down pulse of 0.4 ns at each | fref, vrest, vlow, idac_w*, pump_v*, icp_* |
| pfd | the PFD into the pump and the BBPD on one fb driver, probes at 0, +30, −30 and +60 ps in that order, each following a comparison of its own skew, the first two under boost; a 10 µA step into a propnode of its own | pfd_reset and pfd_offset from the probes within 30 ps, the charge tables from the current in vhold over 4 ns around each probe, r and c from the step |
| bbpd_coarse, bbpd_fine | nine probes each across the bracket where the BBPD flips | bbpd_offset, to an eighth of the coarse bracket's step |
| ring | 27 windows of 1.6 ns (band, word, vprop) with the bias, DAC and tail, the ring and its buffers | f_bottom, f_top, f_trim, trim_step; runt pulses over band moves of one and seven bands |

The pump pulses are kept short because the pump's dummy branch droops while one side is steered to vprop. For the same reason the charge probes follow a comparison of their own skew and not the bracket's 1.8 ns lead cycle, which moved the next comparison's charge by 0.1 to 0.5 fC. Boost is only ever turned off in the PFD deck, since turned on mid-deck it moved a charge 6 ns later by up to 2 fC. The boosted pump also carries some state from one comparison to the next: two equal comparisons in a row differ by up to 0.35 fC at tt. The ring deck loads the buffers on p45, p135, p225 and p315 with a kit inverter and 0.5 fF each in place of the divider and its dummies, as the ring bench does.

## Figures

`iliq-figures --tables FILE [--phases N] [--band-move-checked BANDS]` prints the figures below. The model bench passes 7 as the checked band move when its ring deck found no runt pulse over band moves of one and seven bands, and 0 otherwise.

| figure | definition |
| --- | --- |
| lock_time_us | worst lock time over N = 16 to 20 and the start phases (the whole reference train delayed by k/16 of a period, k = 0 to 15); a run that has not locked, or has raised cal_fail, by 5 µs counts as 5 µs |
| unlocked_runs | runs that had not locked by 5 µs |
| bandwidth_min_mhz, bandwidth_max_mhz | least and greatest −3 dB frequency of the jitter transfer at N = 16 and 20 |
| peaking_db | greatest jitter-transfer gain at N = 16 and 20, 0 dB when the response never rises above its low-frequency value |
| runt_pulses | over every change between the three modes at each channel, the band codes that are not thermometer codes, the band moves larger than the checked move, and ring cycles shorter than half the period of the fastest table point |

Lock time runs from reset release to the first feedback edge of the final run of at least 32 edges within 10 ps of the reference, in a 5 µs run.

The jitter transfer is measured in normal mode from 0.5 µs after the lock flag rises, with 2 ps of sinusoidal reference phase modulation at 0.2 to 60 MHz. A channel whose flag has not risen by 10 µs stops the bench. Each tone runs for at least 0.6 µs to settle and then at least 1 µs of whole modulation cycles, over which the feedback edges' offsets from the reference grid are taken against the modulation by lock-in. The sweep stops below −6 dB. The bandwidth is interpolated in log frequency between the two tones around −3.01 dB.

The mode changes at each channel start once the lock flag rises (at most 10 µs) and run 3 µs after each write, in the order integral-hold, band-override at the band in use, integral-hold, normal, band-override, normal, band-override at the neighbouring band, integral-hold and normal.

## Tests

`make -C model test` checks the proportional node and its phase integral against a fine RK4 solution, the ring edge solver, the divider count and hold, the divider period inside the loop, the BBPD decision 1 ps either side of a reference edge and after a phase step, the reference's modulation, phase step, frequency step, level and nearest edge, the feedback error under a reference step in the loop, the first comparison after a close, table loading and refusal (a one-line file, `f_bottom3 nan`, infinite, textual, repeated, unknown and non-positive one-way entries), signed entries, pump and DAC interpolation, the charge per comparison at, between and beyond the probes, plain, boosted and at a vprop of twice the current, a charge that follows currents scaled after loading, and the refusal of a charge table with a swapped sign or width, a missing entry or a garbled value, and the lock-in, bandwidth and peaking on known responses. It prints `N passed, M failed`.

## Logic testbench

`sh tb/logic/run.sh [TABLES]` runs the Verilated logic as the controller of this model, on the budget tables unless a table file is given. Its cases and their pass conditions are listed in logic-control.md.

The race compares eight feedback periods with eight reference periods from a ring phase that is arbitrary at release, so it resolves one ring cycle in 8N (0.6 % to 0.8 %), and a band whose bottom lies closer than that below a channel can be kept or stepped over.
