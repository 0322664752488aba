# ILIQ

ILIQ is a 4.0 to 5.0 GHz quadrature clock IP for the DRAM PHY of an accelerator chip, designed at transistor
level on the ASAP7 predictive FinFET models at 0.7 V ±5% and -40 to 125 °C. A 250 MHz reference is multiplied
by an integer N from 16 to 20. Four phases at 0°, 90°, 180° and 270° leave the IP, each into 10 fF of clock
tree, with lock, loss-of-lock and calibration-failed flags.

The loop is a hybrid ring PLL. A tristate PFD of TSPC flops drives a current-steering charge pump into an RC
proportional node, which trims the tail current of a four-stage pseudo-differential current-starved ring. A
sense-amplifier bang-bang detector feeds a 20-bit digital accumulator clocked at the reference, whose top ten
bits set a binary current DAC into the same tail, with a first-order sigma-delta dithering the ten fraction
bits into the word. Eight switched-capacitor bands cover the range. After reset
the logic chooses the band by dual-mode tuning: the pump is tristated, the proportional node is parked and the
DAC word is held at 0, the feedback divider and a reference counter are released together, and the divided ring
races the reference from the fastest band down until the reference wins. The loop then closes. The band is held
while the loop runs. At a fixed band and word the ring moves by about a band's span over the temperature range
(on the `ring` bench in the Results below, the top of the fastest band is 5.16 GHz at ss and 125 °C, range_top,
and 5.77 GHz at ss and -40 °C, range_top_slow_cold), so a die whose temperature moves far after calibration
leaves its band. Normal mode then raises lol and calibrates again. Band-override and integral-hold lose lock once
the word or the proportional path can no longer follow, and end in cal_fail.

```
 ref_in ─ refbuf ─┬─ pfd ─ cp ──► vprop (R to vrest, C to ground, park switch to vlow)
                  │                  │ relative trim
                  ├─ bbpd ─► logic ─► idac ─► tail ─► ring (4 pseudo-differential stages, 8 nodes)
                  │            │                       │ 7 thermometer capacitors on every node
                  │            └─ band, ratio, park,   ├─ obuf x8 ─► ck0 ck90 ck180 ck270 (10 fF each)
                  │               cp_en, cp_boost      │
                  └────── fb ◄── div (4 x tspc23 + retime) ◄── obuf on p45 (held dummies on p135 p225 p315)
```

## Results

Every figure below names its run: the bench, the corner, and whether it comes from transistors (schematic with
0.15 fF on every local net) or from the loop model on tables that its bench measures on transistors at that
corner. No layout exists, so no figure is extracted. The figures come from the CI run of commit d56df0f on a
clean clone (`CI=true bash .ci/run`, which calls `make test`), which ended in `SIGNOFF OPEN`: 28 of 37 rows met
and every other one on the pending list. The commits after it change documents only.

| Row of the specification | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| range_bottom (GHz) | at most 4.0 | 2.93 | 2.43 | 3.50 | `ring`, transistors |
| range_top (GHz) | at least 5.0 | 6.60 | 5.16 | 7.89 | `ring`, transistors |
| band_overlap (%) | at least 25 | 38.7 | 38.2 | 35.9 | `ring`, transistors |
| band_change_runts | 0 | 0 | 0 | 0 | `ring`, transistors |
| range_bottom_fast_hot (GHz), ff at 125 °C and 0.665 V | at most 4.0 | | | 3.69 | `ring`, transistors |
| range_top_slow_cold (GHz), ss at -40 °C and 0.665 V | at least 5.0 | | 5.77 | | `ring`, transistors |
| lock_transistors_typical, lock_transistors (ps) | at most 10 | 1.79 | 1.30 | 0.59 | `loop`, whole loop on transistors, worst of the ten comparisons after the hold |
| lock_cycle_count | 0 | 0 | 0 | 0 | `loop`, whole loop on transistors |
| lock_correction_sign | 1 | 1 | 1 | 1 | `loop`, whole loop on transistors |
| quadrature_error (°) | at most 4 | 3.09 | 3.42 | 3.54 | `ring_mismatch`, transistors, worst of 16 mismatch seeds and four pairs |
| reference_spur (dBc), slow corner | at most -32 (stretch -35) | -76.13 | -82.50 | -68.07 | `loop`, whole loop on transistors, ck0 over 8 reference cycles in lock |
| period_jitter (ps) | at most 3 (stretch 2) | 0.115 | 0.094 | 0.329 | `loop`, whole loop on transistors, worst of the four phases over 8 reference cycles in lock |
| power (mW), typical corner | at most 16 | 4.546 | 4.183 | 4.345 | `loop`, whole loop on transistors, the IP's own supply over 8 reference cycles in lock |
| model_agreement (%) | at most 20 | 10.25 | 8.71 | 4.91 | `loop`, transistors against the loop model |
| lock_time (µs) | at most 2.0 | 0.88 | 0.69 | 0.84 | `model`, loop model, tail settled |
| bandwidth_low, bandwidth_high (MHz) | 2.5 to 8 | 4.81 to 5.06 | 3.44 to 4.15 | 4.28 to 4.42 | `model`, loop model |
| peaking (dB) | at most 2 | 1.06 | 1.50 | 1.18 | `model`, loop model |
| mode_change_runts | 0 | 0 | 0 | 0 | `model`, loop model |
| logic_bench (failed checks) | 0 | 1 of 62 cases, unmet | | | `logic`, Verilator bench around the loop model |
| logic_reset (unknown outputs) | 0 | 0 | | | `logic`, Icarus reset test, which also reached cal_fail |

The logic bench's one failure is dither_top, a listed miss (doc/notes/logic-dither-top.md).

Project rows, which hold the plan's figures at every corner:

| Row | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| ring_gain_word0 (1/V) | 0.88 to 1.32 | 1.225 | 1.044 | 1.128 | `ring`, transistors |
| ring_gain_wordfull (1/V) | 0.88 to 1.32 | 1.234 | 0.952 | 1.178 | `ring`, transistors |
| tail_noise (dB/Hz at 5 MHz) | at most -152 | -145.3, unmet | -146.5, unmet | -144.1, unmet | `tailnoise`, .noise on transistors |
| bbpd_sign (points) | 0 | 0 | 0 | 0 | `bbpd`, transistors |
| bbpd_offset (ps) | -5 to 5 | -0.56 | 1.76 | -0.78 | `bbpd`, transistors (runs digits-bbpd-tt, -ss, -ff) |
| bias_ripple (ppm) | at most 100 | 19.9 | 8.7 | 26.6 | `bias`, transistors |
| bias_settle (ns) | at most 100 | 62.6 | 90.4 | 73.4 | `bias`, transistors |
| vrest_impedance (share of R) | at most 0.1 | 0.031 | 0.037 | 0.029 | `bias`, transistors, 20 µA steps |
| idac_monotonic | 1 | 0, unmet | 0, unmet | 0, unmet | `idac`, transistors, 16 mismatch seeds |
| idac_dnl (LSB) | at most 1 | 73.7, unmet | 54.4, unmet | 96.5, unmet | `idac`, transistors, 16 mismatch seeds |
| idac_dither_mean_error (LSB) | at most 0.5 | 1.83, unmet | 2.11, unmet | 1.67, unmet | `idac`, transistors, 511 and 512 toggled |

The in-lock rows are taken in lock, after the hold and the boost, before the lock flag, with the integral path
in the fine gear (Loop on transistors). The ring bench also prints the tail's filtered gate against its diode at
the end of its settle, -0.13, -0.38 and 2.28 mV at tt, ss and ff (11.68 mV at ff, 125 °C and 0.665 V), and the
step's floor of the in-lock figures on the ring alone, 0.053, 0.023 and 0.059 ps and -107.4, -91.2 and
-101.8 dBc. The rows not met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

### Changes of this release

The figures in this section come from `signoff sim` runs of each change, named beside each figure. The first
seven rows are this release's, and the CI run of d56df0f gave the same loop, ring and quadrature figures to the
last printed digit. The next three came with the CI run of ca1a3c0, the next four with that of 197a4e9, and the
rest come from earlier branches before they were merged.

| Change | Figures | Runs |
| --- | --- | --- |
| Logic: the accumulator skips the first cycle after a close, whose late flag is still the decision from before it; logic bench case stale_late and the removal first-track | transistors and model keep the boost for 18 comparisons at every corner; on the two-close bench lock_error 1.46, 1.56 and 0.79 ps and model_agreement 8.54%, 2.91% and 4.27% (21.77% at ss before); 61 of 62 logic cases pass, 9 of 11 removals caught | r19-mend-loop-tt, -ss, -ff; h19-meas-logic-1, h19-meas-logic-removals-1 |
| Loop bench: one close, its error placed at the close's first feedback edge, with 5 ps reference edges only around the placed edge | closed loop 826 to 937 s of processor time for 153 ns, chain 1,070 to 1,193 s a corner (two closes: 997 to 1,015 s and 1,229 to 1,244 s in r19-mend-loop-*) | r19-final-loop-tt, -ss, -ff |
| Loop bench: the in-lock window of 8 reference cycles after the hold and the boost, on ck0 to ck270 and the IP's own supply current | period_jitter_pp_ps 0.115, 0.094 and 0.329 ps; ref_spur_dbc -76.13, -82.50 and -68.07 dBc; power_mw 4.546, 4.183 and 4.345 mW; -38.15 dBc with 1 mV of 250 MHz ripple at ss | r19-final-loop-tt, -ss, -ff; h19-loop-ss-ripple-3 (intermediate buffer) |
| Buffer: two stages, the first of 56 pmos and 112 nmos fins with 4 fF on its output; the ring nodes' base load 135.1 fF instead of 145 fF | quadrature_error 3.09°, 3.42° and 3.54° over 16 seeds; range_top 6.595, 5.163 and 7.887 GHz, range_top_slow_cold 5.775 GHz; buffer power 0.44, 0.41 and 0.69 mW (0.16 mW at tt before) | h19-ring-mm-tt-10, -ss-10, -ff-10; h19-ring-ring-tt-5, -ss-5, -ff-5 |
| ring_mismatch bench: 16 fixed seeds with delvtrand of 25 mV/√fins on every device of the ring, the tail and the buffers, near 5.0 GHz | quadrature_deg as above; the ring's frequency at a fixed word spreads by 8.3%, 3.4% and 11.8% σ over the seeds, from the tail's base diode (pending tail-mismatch-frequency) | h19-ring-mm-tt-10, -ss-10, -ff-10 |
| Ring bench: the step's floor, period jitter and spur on the open-loop ring at band 4 and word 512 over 32 ns at 3 ps | 0.053, 0.023 and 0.059 ps; -107.4, -91.2 and -101.8 dBc | h19-ring-ring-tt-5, -ss-5, -ff-5 |
| iliq-meas: period jitter as the worst of several phases, --to on period jitter and spur, and power; tests of known answers, a clean clock on a 3 ps grid (under 0.16 ps, -87 dBc and 0.01°), the worst in both orders and garbled input | 336 checks pass (239 before) | `make -C meas test` |
| Model: the pump's charge per comparison from a table against the PFD's net width, plain and boosted, measured on repeated probes of the tables' PFD deck, in place of currents integrated over the pulses | model_agreement 10.34%, 21.77% and 4.27% at tt, ss and ff (3.54%, 26.8% and 25.0% before); lock time 0.86, 0.75 and 0.79 µs; the plain table lands within 0.01 to 0.1 fC of the transistor loop's own charge per comparison | s3-loop-tt-1, -ss-1, -ff-1; s3-model-tt-1, -ss-1, -ff-1 |
| Loop bench: a fourth preset window at the word picked from the three, and the word taken again between the windows that bracket the target; the bench prints the comparisons under boost and the late flags after the close | the same preset words at tt, ss and ff (840, 761, 358), with the ring read at the word itself (4.99999, 5.00007 and 5.000003 GHz); at ss the three windows had ended 56 words short of it | s3-loop-tt-1, -ss-1, -ff-1 |
| bbpd bench: fb edge times written to twelve digits instead of six, which had put every edge after 10 ns on a 0.1 ps grid | bbpd_offset -0.51 to -0.56 ps at tt, 1.76 at ss unchanged, -0.81 to -0.78 ps at ff; hysteresis 0.68, 0.73 and 0.63 ps | digits-bbpd-tt, -ss, -ff |
| Loop bench: the preset sweep runs at the closed loop's 3 ps step instead of 4 ps | the ring at band 5, word 211 reads 4.99981 GHz at 4 ps and 5.00375 GHz at 3 ps on iliq_ring, the whole of the closed loop's former offset; the loop now holds at tt, ss and ff (lock_error 4.76, 6.85 and 0.71 ps) | scratch folder bandhist, s2-loop-tt-1, -ss-1, -ff-1 |
| Model: an overlap under boost takes the plain both-on current times the boost's gain | model_agreement at tt 47.9% before, 3.54% after; lock time 1.00 to 0.81 µs, 0.78 to 0.70 µs and 1.10 to 1.07 µs at tt, ss and ff on the same tables | files and tables of s2-loop-tt-1, -ss-1, -ff-1 |
| Benches: every deck prints its processor time; decks run at nice 10 except the loop bench's own | | |
| bbpd, div, bias and pump benches as committed decks whose values the scripts set as .param lines | every printed figure as before at tt | s2-decks-*-before and -after |
| vrest from a two-stage unity-gain buffer on the vdd/2 tap, vlow hung from vrest through its own divider | vrest_impedance 0.031, 0.037 and 0.029 of R at tt, ss and ff (33, 85 and 17 Ω at DC, 103, 148 and 77 Ω at worst over 40 ns); vrest moved by under 0.1 mV; bias power 88, 78 and 104 µW | h-vrest-bias-tt-4, -ss-4, -ff-4 |
| The model carries vrest as a second RC node (vrest_r measured, vrest_c from the netlist) | lock time 1.05 µs, bandwidth 5.30 to 5.77 MHz, peaking 1.03 dB at tt; the old divider's 17.5 kΩ and 7.8 pF on the same tables gave 9.50 to 9.77 MHz and 3.87 dB | h-vrest-model-tt-3 |
| Tail: base mirror gate filtered by 10 MΩ and 1.4 pF with a timed start-up bypass, mirror at 150 nm, vmid filtered to vss | tail_noise -145.3, -146.5 and -144.1 dB/Hz at 5 MHz (tail share -151.1, -152.2, -149.3); ring range 2.93 to 6.59, 2.42 to 5.09 and 3.54 to 8.04 GHz; supply pushing 38.4, 62.4 and 36.0 %/V at DC | h-tail-noise-*-6, h-tail-tt-6, -ss-6, -ff-6 |
| DAC code register on the falling reference edge; idac bench toggles 504 and 520, then 511 and 512, on every falling edge | idac_dither_mean_error 1.83, 2.11 and 1.67 LSB (limit 0.5); segmented attempt 4 missed | h-dac-tt-3, h-dac-ss-2, h-dac-ff-1 |
| Logic: fine step the floor until lock, stored word only in band-override and integral-hold, a warm close back to the coarse gear after 48 cycles of one sign or a slipped window, band rules before lock in normal mode, loss rules by mode with a new race in normal mode, lock run limit 32 | 60 of 61 cases passed then; dither_top is a listed miss; 8 of 10 rule removals caught (`make logic-removals`) | h-logic-2, h-logic-removals-1 and -2 |
| Loop bench: ten comparisons judged after the first hold, which must come by comparison 40; preset on the ring's part of the IP; dummy dividers as their clocked input stage (divload); tables in about three quarters of their time | preset 901 to 525 s and tables 1,800 to about 1,350 s at tt under the same load | h-loop-tt-1, h-loop-tt-2 |

The tail's filter settles in tens of µs, and its bypass opens on a timer, so the loop and model benches set the
filtered gate and vmid to their settled values after their bias settle, which had left the gate 34 mV high at tt
and 109 mV high at ff (doc/notes/loop-tail-state.md). The start-up itself is open as `tail-startup`. Until it is
mended, lock_time holds for a reset released after the tail has settled, tens of µs after the supply ramp.

### Attempts not kept

A quieter tail (five times the diode-branch current, a degenerated base mirror and a held start-up bypass) and a
DAC with saturated nmos_sram switches, a split drive and a filtered reference gate met tail_noise and
idac_dither_mean_error on their own benches on a helper branch that was never merged, so the repository holds
neither its netlists nor its commits. The closed loop did not hold on it (doc/notes/loop-tail-dac-branch.md), and
the rows it met stay pending with its figures as an attempt.

### Loop on transistors

The `loop` bench runs the whole IP on transistors with the logic in d_cosim. It settles the bias, then finds
the band and word nearest 5.0 GHz at N = 20 in one deck: every band at mid word in windows of 2.5 ns, then the
best band's guess until 45 ns and three words around it. A fourth window then reads the ring at the word picked
from the three, and the word is taken again between the two windows that bracket the target. That deck holds
only the part of the IP that sets the ring's frequency with the loop open (iliq_ring: ring, buffers, divider
clock loads, tail, DAC, bias, proportional node and the disabled pump). It runs at the closed loop's own
largest step of 3 ps, because trap's ring frequency follows the step (doc/notes/loop-preset-step.md), and it
reads the words from 45 to 55 ns, after the bias has come back from the uic start (doc/notes/loop-preset-drift.md).

One run then closes the loop once, in band-override with the preset word, through the bias wait that parks
vprop for a cycle. The divider is released on a rising reference edge near 45 ns. In the reference's low half
after that edge the whole train is delayed by 0.5 ns, the run stops at the divider's first feedback edge, and
the train is moved so that the reference reaches the PFD exactly 30 ps after it, which places a first error of
-30 ps (doc/notes/loop-single-close.md). The reference takes 25 ps edges at its source, except from 17 ns to the
placed edge, where it takes 5 ps edges, because from a 25 ps edge the reference needs 27 to 34 ps to reach the
PFD and could not be placed 30 ps after the stop, while 5 ps edges throughout stopped the ff run on "timestep
too small". Every change of the train is made while the reference is low, so the switched-capacitor bias never
sees a runt. The word on the DAC's code lines 2 ns after the close is read back and must equal the preset, and
the first comparison must lie within 20 ps of the placed error.

The first hold is the first ten comparisons within 10 ps with the ring counting exactly 10·N cycles over their
ten reference cycles, and it must come within 40 comparisons of the close. lock_error, count_error and
lock_slope_ps_per_cycle are judged over the ten comparisons after it, so a loop that holds and then drifts out
fails. A run with no hold by comparison 40 prints hold_missed = 1 and the worst error of every comparison as
lock_error, which fails the rows.

The in-lock rows come from the same run. Their window is 8 whole reference cycles from the first rising
reference edge after both the hold and the pump's return from boost, with cp_boost_n high throughout. It may
overlap the ten judged comparisons, and the run stops at whichever ends later (doc/notes/loop-in-lock-window.md).
The deck saves ck0, ck90, ck180 and ck270, each into its 10 fF load, and the current of the IP's own supply
(a 0 V source in series with its vdd pin, which carries every block and the kit inverters inside the IP, but
not the logic, its bridges or the reference source) at the run's own 3 ps step. `iliq-meas` gives the worst
phase's peak-to-peak period (period_jitter_pp_ps), the component at 250 MHz of ck0's edge phase against a
least-squares line over 8 reference periods (ref_spur_dbc), and the mean supply current times the supply
(power_mw). The window lies before the lock flag, which needs 64 cycles, with the integral path in the fine
gear, whose dither is at least as busy as in tracking. The ring bench reads the step's floor on the ring alone
at a fixed word with the same measurements (0.023 to 0.089 ps and -90.6 to -107.4 dBc, runs h19-ring-ring-*-5),
so none of the in-lock figures lies within its floor of the limit, and none was run again at 200 points a ring
cycle.

Beside the run, the bench measures the model's tables again in a folder of its own and runs the loop model on
them through the same register writes and close, with the ring's frequency at the preset word from the bench's
refine windows and the first comparison placed at the transistors' first error. model_agreement is the largest
difference between the two responses over every comparison of the transistors, as a share of the first error
(`iliq-meas step-compare`). The log shows how many comparisons the pump stayed boosted, for the transistors and
the model, and the transistors' late flag at each falling reference edge. The bench ends with bench_cpu_s, the
processor seconds of every deck it ran, the tables' included.

The runs r19-final-loop-tt, -ss and -ff, `signoff sim` of the tree that CI ran (three loop runs side by side on
the 8 cores), gave the figures below, and the CI run of d56df0f gave the same figures to the last printed digit.

| Corner | Preset band, word | Errors after the close (ps), first fourteen | Hold ends at | lock_error (ps) | count_error | model_agreement (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 4, 838 | -30.0 -20.1 -11.4 -5.8 -3.1 -1.7 -1.4 -1.4 -1.3 -1.2 -1.3 -1.5 -1.4 -1.3 | 13 | 1.79 | 0 | 10.25 |
| ss | 7, 605 | -30.1 -24.7 -18.7 -13.3 -9.1 -6.0 -3.7 -2.3 -1.2 -0.5 -0.3 -0.3 -0.3 -0.3 | 14 | 1.30 | 0 | 8.71 |
| ff | 3, 448 | -30.3 -18.3 -9.0 -3.3 -0.9 0.0 0.3 0.1 0.4 0.3 -0.3 -0.7 -0.5 -0.4 | 12 | 0.59 | 0 | 4.91 |

| Corner | Window (ns), comparisons | period_jitter_pp_ps | ref_spur_dbc | power_mw | Settle, preset, closed loop (processor s) |
| --- | --- | --- | --- | --- | --- |
| tt | 121.0 to 153.0, 19 to 27 | 0.115 | -76.13 | 4.546 | 69, 179, 917 |
| ss | 121.1 to 153.1, 19 to 27 | 0.094 | -82.50 | 4.183 | 74, 170, 826 |
| ff | 121.1 to 153.1, 19 to 27 | 0.329 | -68.07 | 4.345 | 72, 184, 937 |

The first correction opposes the placed error at every corner (correction_sign 1), the transistors and the
model both keep the boost for 18 comparisons, and the lock flag is still low in every window. With 1 mV of
250 MHz ripple on the IP's supply at ss the spur is -38.15 dBc, against the row's -32 dBc (run
h19-loop-ss-ripple-3, made outside CI on an intermediate buffer whose first stage had 28 and 56 fins, and not
run again on the final buffer). The loop bench of the previous release closed twice and judged the second
close; its figures and the logic's mend of the first decision after a close are in
doc/notes/logic-stale-late.md and doc/notes/loop-single-close.md.

### Loop model

The `model` bench measures the blocks at the corner on transistors (ring frequency against band, word and vprop,
pump current against vprop, DAC current against word, PFD and BBPD offsets, every bias from the bias block),
writes the tables in its run folder and runs the loop model on them with the Verilated logic: the lock time over
N = 16 to 20 with 16 start phases each, the jitter transfer of 2 ps of sinusoidal reference phase modulation at
N = 16 and 20, and the runts over every mode change.

The figures below come from the CI run of ca1a3c0 (995, 961 and 1,012 s of processor time). The model
carries vrest behind its measured source resistance, and the pump's charge per comparison comes from a table
against the PFD's net width, plain and boosted, measured on repeated probes of the tables' PFD deck
(doc/notes/model-boost-overlap.md). The earlier scaled overlap had given 0.81, 0.70 and 1.07 µs of worst lock
time (CI run of 197a4e9).

| Corner | Worst lock time by N = 16, 17, 18, 19, 20 (µs) | Bandwidth, peaking at N = 16 | At N = 20 |
| --- | --- | --- | --- |
| tt | 0.57, 0.67, 0.53, 0.86, 0.64 | 5.04 MHz, 1.07 dB | 4.80 MHz, 1.03 dB |
| ss | 0.46, 0.75, 0.56, 0.44, 0.69 | 4.13 MHz, 0.97 dB | 3.41 MHz, 1.42 dB |
| ff | 0.62, 0.63, 0.70, 0.54, 0.79 | 4.25 MHz, 1.25 dB | 4.29 MHz, 1.08 dB |

The loop's dynamics were brought into the rows by three changes (doc/notes/model-bandwidth.md,
doc/notes/model-lock-time.md, and the plan changes in doc/design_review.rst). The proportional node's R is
3.3 kΩ instead of 4.5 kΩ, since the proportional path alone gave 7.8 MHz at tt. The accumulator carries ten
fraction bits, which a first-order sigma-delta dithers into the DAC word, so the integral path no longer moves
the ring in whole codes of 0.8 ps a reference cycle that followed the 2 ps of modulation. Past the fine step the
step halves on to a tracking step of 1/512 code, and cp_boost drops once the step is below one code, because the
boosted pump's steady current with both sides on (-34 µA at tt, +90 µA at ff), which the model then used in
every overlap, had left the word about ten codes off.
Random jitter is not estimated yet.

### Crossings

The shortest bench of each block ran once at each crossing, outside CI, by its committed script with a header
that sets the case, one ngspice thread each: slow transistors at -40 °C and 0.665 V with passives at 1.2, fast
transistors at 125 °C and 0.665 V with passives at 0.8, slow transistors (125 °C, 0.665 V) with passives at
0.8, and fast transistors (-40 °C, 0.735 V) with passives at 1.2. The ring's first two cases are the locked
crossing rows in the table above.

| Bench, figure | ss, -40 °C, passives 1.2 | ff, 125 °C, passives 0.8 | ss, passives 0.8 | ff, passives 1.2 |
| --- | --- | --- | --- | --- |
| `bias`: tail current (µA), ripple (ppm), settling (ns) | 11.50, 69.5, 79.8 | 8.29, 14.5, 83.3 | 8.04, 46.0, 72.9 | 12.18, 0.0 (under what the bench resolves), 87.6 |
| `bias`: pump current times res_scale (µA) | 9.81 | 9.99 | 9.47 | 10.26 |
| `idac`: LSB (nA), largest DNL (LSB), monotonic | 103.6, 0.053, yes | 84.2, 0.016, yes | 77.5, 0.046, yes | 118.9, 0.016, yes |
| `bbpd`: offset (ps), wrong signs | -4.54, 0 | 0.88, 0 | 1.71, 0 | -0.76, 0 |
| `div`: ratio and first edge at N = 16 and 20, retiming delay (ps) | right, 21.3 | right, 16.9 | right, 24.2 | right, 13.1 |
| `ring`: band 0 bottom, band 7 top (GHz), overlap (%), relative gain at word 0 and full word (1/V) | 2.56, 5.61, 48.1, 1.386, 1.367 (CI run) | 3.34, 7.32, 35.4, 0.895, 0.985 (CI run) | 2.74, 5.91, 38.7, 1.028, 1.032 | 3.05, 7.16, 38.4, 1.230, 1.303 |
| `pump`: Icp·R (mV), reset pulse (ps), leak with cp_en low (nA), first-comparison sign | 107.2, 41.5, 0.047, right | 111.2, 35.4, 0.82, right | 102.8, 36.9, 3.64 (over 1), right | 115.3, 42.4, 0.067, right |

The bias rows come from the bias bench runs of the ripple filter's change (1.2 pF on pb and a ladder whose
sections rise in impedance; runs final-sscold, final-ffp08, final-ssp08 and final-ffp12), which also gave
19.9, 8.7 and 25.4 ppm and 62.6, 90.4 and 73.4 ns at tt, ss and ff. The pump rows come from the pump bench runs
of the PFD's change (reset delay from a resistor into the reset gate; runs pump-sscold-1, pump-ffp08-1,
pump-ssp08-1 and pump-ffp12-1) with R still at 4.5 kΩ, and give 38.0, 44.6 and 32.9 ps of reset pulse at tt, ss
and ff. The first-comparison deck runs at ff since it sets a charge tolerance of 1e-17 C
(doc/notes/pump-timestep.md). The disabled pump leaks 3.64 nA at ss with passives at 0.8, which is open as
`pump-crossing-leak`. The idac row predates the idac bench's load, which now copies the tail's input. The ring's
relative gain lies outside 0.88 to 1.32 at ss and -40 °C (1.386 and 1.367 1/V), which its rows do not judge
(pending `ring-gain-slow-cold`); with the filtered tail it reads 1.396 and 1.361 1/V there, with the range at
2.62 to 5.68 GHz and 46.9% of overlap (run h-tail-sscold-6). The stiff vrest keeps its impedance at 0.024 and
0.046 of R at the two temperature crossings (bias bench runs cross-sscold and cross-ffhot). The div
and bbpd rows, and the ring's two untimed cases, were not run again after the bias and PFD changes.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine: its last line is the verdict, and
only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is a listed open item). It also needs
ngspice 45 with OSDI and d_cosim, Verilator 5, Icarus Verilog 13, Yosys, g++ and make, and the ASAP7 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian packages and checks for the rest.

| Command | What it does |
| --- | --- |
| `make loop-tt` | builds everything and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | builds everything, runs the unit tests of the measurements and the model, then `signoff run -j 12 signoff/iliq.toml`, twelve runs at once, started in the order of the configuration's benches, where the loop and model runs, the longest, come first |
| `make logic-removals` | the logic bench on copies of the logic with one rule removed each (patches in tests/cases/logic-removals), and which removals it caught |
| `make dual-mode` | reset, band search and close on transistors at typical (its ratio is set again by the loop bench's deck.sh, so it runs N = 20; design review R53), with the first 100 reference cycles after the close |
| `make cost` | ngspice CPU time a reference cycle of the whole transistor deck at 50 and 200 points a ring cycle |
| `signoff sim signoff/iliq.toml BENCH --corner tt` | one bench at one corner, printing all that it prints (for example `model` for the block tables and the loop model's figures) |

## Repository

| Path | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a block, `iliq.sp` with the instances only, `behav/` with the behavioural blocks used to close the loop first |
| `rtl/` | the control logic in SystemVerilog (top `iliq_ctrl`) |
| `benches/` | the benches that `signoff` runs, one folder each, and the d_cosim wrapper of the logic |
| `meas/` | the measurement tool `iliq-meas` (frequency, runts, lock, phase trace, step comparison, BBPD decisions, dithered DAC mean, period jitter over several phases, spur, quadrature, power) and its tests |
| `model/` | the event-driven C++ loop model around the Verilated logic (`iliq-figures` for the model bench, `iliq-step` for the loop bench's comparison), and its tests |
| `tb/` | the self-checking logic bench around the model, and the reset test in Icarus |
| `tests/cases/` | the logic's rule-removal patches, each a deliberate test bug applied to a copy, and their script |
| `signoff/` | the configuration, the locked limits copied from the lock, and the pending list |
| `doc/` | the design review table and a note for each design failure |

## Benches

`signoff run` runs the benches that carry rows (loop, model, ring, ring_mismatch, tailnoise, bias, idac, bbpd,
logic) at every corner, twelve at once, in the configuration's order, and the ring bench once more at each
corner for each crossing row. Every deck prints its wall and processor time in its bench's log, and the times
below are the sums of each bench's decks in the CI run of d56df0f (one thread a run, up to fifteen runs on the
8-core machine). The loop bench's own decks run at nice 0 and all others at nice 10.

| Bench | What it runs | Processor seconds at tt / ss / ff (wall) |
| --- | --- | --- |
| `loop` | bias settle; preset deck on the ring's part of iliq (every band, then three words after the bias recovers and the word picked from them); one run with one close, its first error placed at -30 ps, to ten comparisons after the first hold (which must come by comparison 40) and the in-lock window of 8 reference cycles; the model's tables beside it and the model's step response | settle 59 / 66 / 67, preset 163 / 164 / 180, closed loop 1,040 / 962 / 1,087, so the chain 1,262 / 1,192 / 1,334; bench_cpu_s, the tables included, 1,737 / 1,624 / 1,795 |
| `model` | bias settle of 160 ns, block tables on transistors (the ring deck from the settle run's operating point), vrest's source, then the loop model: lock time, jitter transfer, mode-change runts | 465 / 451 / 475 (943 / 931 / 952) |
| `ring` | bias block, DAC, tail, ring, bands and buffers: bias settle of 160 ns, one transient through the 16 band ends, two vprop-gain points and a band change for runts, two supply-pushing decks, and the step's floor of the in-lock figures over 32 ns at 3 ps | 331 / 297 / 388, and 341 (ff at 125 °C) and 325 (ss at -40 °C) for the crossing rows (650 / 580 / 766, 662, 633) |
| `ring_mismatch` | ring, tail and buffers at a band and word found for 5.0 GHz, then 16 fixed seeds with delvtrand of 25 mV/√fins on every device, quadrature of each seed | 188 / 197 / 199 (318 / 334 / 343) |
| `tailnoise` | .noise of the tail and DAC with copies of the bias block's output devices | 1 / 1 / 1 |
| `bias` | two threshold-difference cores, the ripple ladder and the vrest buffer: currents, pump current times res_scale, ripple, settling, vrest's impedance | 94 / 94 / 96 (230 / 225 / 227) |
| `bbpd` | BBPD decision over a phase error from -45% to +45% of a period, flip points after an early and a late decision | 101 / 109 / 106 (243 / 267 / 261) |
| `idac` | current DAC on the bias block into a copy of the tail's input: full scale, LSB, DNL at the major carries, settling, two toggled code pairs, then 16 mismatch seeds of one deck each | 229 / 225 / 291 (338 / 287 / 345) |
| `logic` | Verilator bench around the loop model (62 cases) and the Icarus reset test | a few seconds, no corners |
| `pump` | refbuf, PFD, pump and proportional node on the bias block: currents against vprop, Icp·R, leak, reset pulse, charge against phase error, first comparison after enable | 1,363 s of wall time at tt with the vrest buffer (h-vrest-pump-tt-1) |
| `div` | divider: ratio and first edge at N = 16 and 20, speed range, 3 ps step | 211 / 166 / 290 s of wall time (div-tt-3, div-ss-3, div-ff-2), before the two-stage buffer; it passed at ff on that buffer (h19-ring-div-ff-2) |
| `dualmode` | reset, band search and close on transistors (`make dual-mode`) | 5,502 s of wall time at tt, before the block changes of the last three releases, not run since |

The pump, div and dualmode benches carry no rows and are not part of `signoff run`.

The CI run of commit d56df0f on a clean clone (`CI=true bash .ci/run`, started 18:45, verdict at 19:14) took
1,738 s from `make test` to the verdict on 8 cores, 29.0 minutes for the whole script, and 171.3 processor
minutes (170 min 13 s user, 1 min 4 s system, from `times`), and ended in `SIGNOFF OPEN`. The CI run of ca1a3c0
had taken 2,858 s and 330.7 processor minutes. The three loop benches set the wall time: their closed-loop decks
run 153 ns, almost every point at the 3 ps ceiling of the step, at four Newton iterations a point over the iliq's
devices (doc/notes/loop-bench-cost.md). The chain of each loop bench takes 20 to 22 processor minutes, within
the 40 minutes a corner aimed at, and the whole run within the specification's 30 minutes on this 8-core
machine. On a machine with fewer cores the same 171 processor minutes take longer.

Every loop deck runs in trap with the Sparse 1.3 solver (`klu=0`), because under KLU the closed-loop decks
stopped on "timestep too small" at random reference edges (doc/notes/loop-klu-stall.md), and with a largest
step of 3 ps, which carries the divider at ff (doc/notes/div-ff-operating-point.md).

## Dual-mode tuning on transistors

The record below is known to be wrong in its ratio: the bench sets ratio 2 and then sources the loop bench's
deck.sh, which sets it again from LOOP_RATIO or 4, so the run was made at N = 20 and not at N = 18 (design
review R53). It is kept until the bench is mended and the record made again, and the explanation of the kept
band against 4.5 GHz below does not hold.

The run below was made before the bias, tail, pump, PFD and BBPD changes of this release and has not been
repeated since. `make dual-mode` runs reset, the band search and the close on transistors at typical for N = 18 (ratio 2),
with the logic in d_cosim and the bias wait shortened by a register write because the bias starts settled. It
prints every race (the band at each release of the divider), the band kept, the close, and the phase error of
each reference cycle after the close (`first100.txt` in its run folder).

At tt the logic raced bands 7, 6 and 5, released at 37.1, 85.1 and 133.1 ns. The search stepped down after
bands 7 and 6, so the divided ring finished first there, and the reference won in band 5, which was kept. The
loop closed at 181.1 ns from word 0 with vprop at vlow, under cp_boost, and the run went on for 117 reference
cycles after the close. The ring bench puts band 5's bottom at 4.57 GHz at tt, above the 4.5 GHz of N = 18,
while the race in the loop deck, whose ring runs from the bias block instead of the ring bench's ideal
current, found it below.

The phase error after the close (feedback edge minus reference edge at the PFD, ps) in the first 100
reference cycles:

| Cycles | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 | +8 | +9 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 to 9 | 360.3 | 396.2 | 356.4 | 318.8 | 305.7 | 294.1 | 273.9 | 248.2 | 219.3 | 190.6 |
| 10 to 19 | 163.9 | 140.1 | 119.9 | 103.3 | 90.4 | 80.1 | 71.8 | 65.5 | 60.6 | 56.5 |
| 20 to 29 | 53.0 | 50.0 | 48.2 | 45.8 | 44.5 | 42.3 | 41.4 | 40.1 | 38.4 | 37.4 |
| 30 to 39 | 36.0 | 34.5 | 33.6 | 32.2 | 30.5 | 29.4 | 28.1 | 26.8 | 25.9 | 24.8 |
| 40 to 49 | 23.4 | 22.4 | 21.5 | 20.3 | 18.9 | 17.9 | 16.9 | 15.3 | 14.3 | 13.3 |
| 50 to 59 | 11.9 | 10.6 | 9.4 | 8.1 | 6.7 | 5.5 | 4.3 | 2.8 | 1.8 | 1.0 |
| 60 to 69 | 5.8 | 12.6 | 20.0 | 24.5 | 26.7 | 28.0 | 28.3 | 27.8 | 27.4 | 27.2 |
| 70 to 79 | 27.1 | 26.9 | 26.7 | 26.4 | 26.1 | 25.7 | 25.0 | 24.1 | 23.5 | 23.4 |
| 80 to 89 | 23.4 | 23.4 | 23.3 | 23.1 | 22.9 | 22.7 | 22.4 | 22.0 | 21.5 | 21.2 |
| 90 to 99 | 20.4 | 19.6 | 19.4 | 19.4 | 19.4 | 19.3 | 19.1 | 18.9 | 18.7 | 18.5 |

The error fell from 360 ps to 1.0 ps by cycle 59. It then rose to 28.3 ps by cycle 66, while cp_boost stayed
on, and fell slowly to 18.5 ps by cycle 99. The loop had not locked 400 ns after the close,
and its worst error over cycles 90 to 99 is 20.4 ps. The figures come from the committed `dualmode` bench script
run by hand at tt with the header and netlist that signoff builds (650 ns, one ngspice thread on a shared
machine, 5,502 s). An earlier run with the logic before its change for preloaded closes gave the same
100 errors to the last digit, as that change does not act on a close from word 0.

## Loop cost

The figures below predate the 3 ps step and the block changes of this release. `make cost` runs the whole transistor deck, parked with the ring running, for two reference cycles at 50 and at
200 points a ring cycle, and prints the CPU seconds a reference cycle. Its `signoff sim` then reports the loop
rows as not measured and exits non-zero, because the cost mode prints no loop figures.

| Points a ring cycle | Seconds a reference cycle | Run |
| --- | --- | --- |
| 50 | 35.1 | `make cost` at tt, process CPU time of the bench, with six other single-thread runs on the machine |
| 200 | 87.1 | the same run |

The closed-loop decks with the logic's bridges take 1,125 s for the 141 ns of the settling run at tt, 32 s a reference cycle, in the run named in the results.
