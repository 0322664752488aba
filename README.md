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
races the reference from the fastest band down until the reference wins. The loop then closes.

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
corner. No layout exists, so no figure is extracted. The figures come from the CI run of commit 01772ce on a
clean clone (`CI=true bash .ci/run`, which calls `make test`). A full `signoff run -j 12` of commit 1410861 in
a clone and the `signoff sim` loop runs loop4-tt, loop4-ss and loop4-ff of commit a524741, made before it,
gave the same figures to the last digit.

| Row of the specification | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| range_bottom (GHz) | at most 4.0 | 2.86 | 2.40 | 3.33 | `ring`, transistors |
| range_top (GHz) | at least 5.0 | 6.49 | 5.08 | 7.71 | `ring`, transistors |
| band_overlap (%) | at least 25 | 40.0 | 38.7 | 39.4 | `ring`, transistors |
| band_change_runts | 0 | 0 | 0 | 0 | `ring`, transistors |
| range_bottom_fast_hot (GHz), ff at 125 °C and 0.665 V | at most 4.0 | | | 3.33 | `ring`, transistors |
| range_top_slow_cold (GHz), ss at -40 °C and 0.665 V | at least 5.0 | | 5.61 | | `ring`, transistors |
| lock_transistors_typical, lock_transistors (ps) | at most 10 | 9.04 | 8.59 | stopped, open | `loop`, whole loop on transistors |
| lock_cycle_count | 0 | 0 | 0 | stopped, open | `loop`, whole loop on transistors |
| lock_correction_sign | 1 | 1 | 1 | stopped, open | `loop`, whole loop on transistors |
| model_agreement (%) | at most 20 | 82.7, unmet | 38.0, unmet | stopped, open | `loop`, transistors against the loop model |
| lock_time (µs) | at most 2.0 | 1.03 | 0.68 | 1.16 | `model`, loop model |
| bandwidth_low, bandwidth_high (MHz) | 2.5 to 8 | 5.23 to 5.54 | 3.49 to 4.18 | 4.66 to 4.72 | `model`, loop model |
| peaking (dB) | at most 2 | 1.01 | 1.46 | 1.15 | `model`, loop model |
| mode_change_runts | 0 | 0 | 0 | 0 | `model`, loop model |
| logic_bench (failed checks) | 0 | 0 of 54 cases | | | `logic`, Verilator bench around the loop model |
| logic_reset (unknown outputs) | 0 | 0 | | | `logic`, Icarus reset test |

The logic bench of the CI run has 54 cases, the case preload_close among them, and failed none.

Project rows, which hold the plan's figures at every corner:

| Row | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| ring_gain_word0 (1/V) | 0.88 to 1.32 | 1.229 | 1.058 | 1.098 | `ring`, transistors |
| ring_gain_wordfull (1/V) | 0.88 to 1.32 | 1.245 | 0.949 | 1.186 | `ring`, transistors |
| bbpd_sign (points) | 0 | 0 | 0 | 0 | `bbpd`, transistors |
| bbpd_offset (ps) | -5 to 5 | -0.51 | 1.76 | -0.81 | `bbpd`, transistors |
| bias_ripple (ppm) | at most 100 | 19.9 | 8.7 | 25.4 | `bias`, transistors |
| bias_settle (ns) | at most 100 | 62.6 | 90.4 | 73.4 | `bias`, transistors |
| idac_monotonic | 1 | 0, unmet | 0, unmet | 0, unmet | `idac`, transistors, 16 mismatch seeds |
| idac_dnl (LSB) | at most 1 | 73.7, unmet | 54.4, unmet | 96.5, unmet | `idac`, transistors, 16 mismatch seeds |

The rows not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

### Loop on transistors

The `loop` bench runs the whole IP on transistors with the logic in d_cosim. It settles the bias, then finds
the band and word nearest 5.0 GHz at N = 20 in one deck: every band at mid word in windows of 2.5 ns, then the
best band's guess until 45 ns and three words around it. That deck holds only the part of the IP that sets the
ring's frequency with the loop open (iliq_ring: ring, buffers, divider clock loads, tail, DAC, bias, proportional
node and the disabled pump), which picks the same word as the whole IP at tt and costs about half as much (note
Loop bench over its time budget). Every deck starts under uic, whose first step kicks the
bias's mirror gates, and the ring runs up to 0.5% slow for some 40 ns after it, so the words are read from
45 to 52.5 ns (doc/notes/loop-preset-drift.md). One run then closes the loop twice in band-override with that
preset word. The first close gives the divider's timing. Inside the second close's hold, before its release,
the whole reference train from there on is shifted so that the first comparison reads -30 ps. The first hold is
the first ten comparisons within 10 ps with the ring counting exactly 10·N cycles over their ten reference
cycles, and it must come within 40 comparisons of the close. The run goes on for ten comparisons after it, and
lock_error, count_error and lock_slope_ps_per_cycle (a least-squares fit) are judged over those ten, so a
loop that holds and then drifts out fails. hold_comparison gives the comparison that ends the hold. A run
with no hold by comparison 40 stops there, prints hold_missed = 1 and the worst error of every comparison
as lock_error, which fails the rows, and says why on stderr. Both closes come through the bias wait, which parks vprop for a cycle, so
the ring starts each close about 1.4% slow and comes back with the proportional node's time constant; the bench
prints that drift as ring_offset_ppm (over the ten ring periods before the first release) and vprop_offset_mv
(at the judged close). The word on the DAC's code lines 2 ns after the close is read back and must equal the
preset, and the first comparison must lie within 20 ps of the placed error.

Beside the run, the bench measures the model's tables again in a folder of its own, and runs the loop model on
them through the same register writes and two closes, with the ring's frequency at the preset word taken from
the bench's own refine windows and the first comparison placed at the transistors' first error. model_agreement
is the largest difference between the two responses over every comparison of the transistors, the ten after
the hold among them, as a share of the first error (`iliq-meas step-compare`). The bench ends with
bench_cpu_s, the processor seconds of every deck it ran, the tables' included.

The figures below come from the CI run of 01772ce; the `signoff sim` runs loop4-tt, loop4-ss and loop4-ff of
a524741 gave the same to the last digit. They predate the judged ten comparisons after the hold and the DAC
register's move to the falling reference edge, so their lock figures are those of the old stop rule. The first
runs since (h-loop-tt-1 and h-loop-ff-1) chose the same band and word at tt and ff and then stopped at the
second close's placement, whose pause came before the word landed on its falling edge. With the pause mended,
h-loop-tt-2 placed the second close at tt, but its first comparison read +6.1 ps against the -30 ps aimed
at, and the error rose to +22.1 ps over eleven comparisons, so the lock rows are not measured since.

| Corner | Preset band, word (applied) | First close's error (ps) | Shift (ps) | ring_offset_ppm, vprop_offset_mv | First error (ps) | Cycles run | Worst of the last ten (ps) | model_agreement (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 5, 437 (437) | -54.1 | -43.5 | -535, -0.36 | -24.2 | 31 | 9.04 | 82.7 |
| ss | 7, 860 (860) | -65.0 | -11.7 | -365, -0.87 | -23.3 | 13 | 8.59 | 38.0 |
| ff | 3, 700 | -34.4 | +43.6 | | | stopped | | |

At ff the settling run stopped on "timestep too small" at 117.08 ns, just after a reference edge and 48 ns after
the judged close. A charge tolerance of 1e-17 C, which carries the pump bench at ff, made the loop decks about
2.7 times slower, so it was taken back, and the ff rows stay open.

Phase error at each comparison after the judged close (ps), transistors and then the model on the tables
measured beside the run:

| Corner | Errors |
| --- | --- |
| tt, transistors | -24.2 -13.9 -5.4 -0.0 4.0 5.4 6.8 7.2 8.5 10.9 12.3 14.0 15.6 16.0 16.5 16.1 15.2 14.7 13.4 12.4 10.6 9.0 7.0 4.9 3.2 1.2 -0.9 -2.1 -3.9 -5.4 -6.0 |
| tt, model | -24.2 -14.2 -5.2 0.6 5.2 7.6 7.0 5.7 3.6 2.4 0.7 -0.1 -1.5 -2.1 -3.3 -3.8 -4.7 -5.0 -5.9 -6.1 -6.8 -6.9 -7.6 -7.6 -7.6 -8.1 -8.1 -8.6 -8.5 -8.4 -8.9 |
| ss, transistors | -23.3 -18.5 -13.1 -8.6 -4.4 -1.4 1.2 3.2 4.4 4.8 5.1 5.9 6.5 |
| ss, model | -21.9 -16.5 -11.3 -7.6 -4.8 -3.5 -2.6 -2.1 -2.0 -2.4 -2.4 -2.3 -2.3 |

The first correction opposes the placed error at tt and ss, where the first run of the earlier bench had the
error grow by 7 ps (doc/notes/loop-preset-drift.md). The first six comparisons of transistors and model agree
within 2 ps at tt. After that the transistor error climbs to +16.5 ps and comes back over 20 cycles: in the
closed loop the ring runs about 0.07% slower at the preset word than the preset deck measured it (vprop sits
0.2 to 0.3 mV above vrest from the eighth comparison on), and the tracking step of the integral path removes
that only slowly. The model, given the preset deck's frequency, has no such offset, so model_agreement misses.
Runs of the preset deck at the word with the divider held and running (diag8-held, diag8-run) read the same
period, 199.98 ps at 50 ns and 199.97 ps at 70 ns, so neither the divider nor the bias's drift explains it.

### Loop model

The `model` bench measures the blocks at the corner on transistors (ring frequency against band, word and vprop,
pump current against vprop, DAC current against word, PFD and BBPD offsets, every bias from the bias block),
writes the tables in its run folder and runs the loop model on them with the Verilated logic: the lock time over
N = 16 to 20 with 16 start phases each, the jitter transfer of 2 ps of sinusoidal reference phase modulation at
N = 16 and 20, and the runts over every mode change.

The figures below come from the CI run of 01772ce; the full run of 1410861 gave the same.

| Corner | Worst lock time by N = 16, 17, 18, 19, 20 (µs) | Bandwidth, peaking at N = 16 | At N = 20 |
| --- | --- | --- | --- |
| tt | 0.80, 1.03, 0.86, 0.72, 0.86 | 5.54 MHz, 1.01 dB | 5.23 MHz, 0.93 dB |
| ss | 0.46, 0.40, 0.60, 0.44, 0.68 | 4.18 MHz, 1.19 dB | 3.49 MHz, 1.46 dB |
| ff | 1.16, 0.91, 0.85, 0.94, 0.79 | 4.72 MHz, 1.15 dB | 4.66 MHz, 1.04 dB |

The loop's dynamics were brought into the rows by three changes (doc/notes/model-bandwidth.md,
doc/notes/model-lock-time.md, and the plan changes in doc/design_review.rst). The proportional node's R is
3.3 kΩ instead of 4.5 kΩ, since the proportional path alone gave 7.8 MHz at tt. The accumulator carries ten
fraction bits, which a first-order sigma-delta dithers into the DAC word, so the integral path no longer moves
the ring in whole codes of 0.8 ps a reference cycle that followed the 2 ps of modulation. Past the fine step the
step halves on to a tracking step of 1/512 code, and cp_boost drops once the step is below one code, because the
boosted pump's current with both sides on (-34 µA at tt, +90 µA at ff) had left the word about ten codes off.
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
relative gain lies outside 0.88 to 1.32 at the two temperature crossings, which its rows do not judge. The div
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
| `make dual-mode` | reset, band search and close on transistors at typical for N = 18, with the first 100 reference cycles after the close |
| `make cost` | ngspice CPU time a reference cycle of the whole transistor deck at 50 and 200 points a ring cycle |
| `signoff sim signoff/iliq.toml BENCH --corner tt` | one bench at one corner, printing all that it prints (for example `model` for the block tables and the loop model's figures) |

## Repository

| Path | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a block, `iliq.sp` with the instances only, `behav/` with the behavioural blocks used to close the loop first |
| `rtl/` | the control logic in SystemVerilog (top `iliq_ctrl`) |
| `benches/` | the benches that `signoff` runs, one folder each, and the d_cosim wrapper of the logic |
| `meas/` | the measurement tool `iliq-meas` (frequency, runts, lock, phase trace, step comparison, BBPD decisions, period jitter, spur, quadrature) and its tests |
| `model/` | the event-driven C++ loop model around the Verilated logic (`iliq-figures` for the model bench, `iliq-step` for the loop bench's comparison), and its tests |
| `tb/` | the self-checking logic bench around the model, and the reset test in Icarus |
| `signoff/` | the configuration, the locked limits copied from the lock, and the pending list |
| `doc/` | the design review table and a note for each design failure |

## Benches

`signoff run` runs the benches that carry rows (ring, bias, bbpd, idac, model, loop, logic) at every corner in
parallel, and the ring bench once more at each corner for each crossing row. The times below are the sums of
each bench's ngspice decks as the bench prints them in the CI run of 01772ce, one thread a run with up to fifteen
runs on the 8-core machine, so they are upper bounds of the CPU time.

| Bench | What it runs | Seconds at tt / ss / ff | Run |
| --- | --- | --- | --- |
| `ring` | bias block, DAC, tail, ring, bands and buffers: bias settle, then one transient through the 16 band ends, two vprop-gain points and a band change for runts | 501 / 510 / 597, and 539 (ff at 125 °C) and 506 (ss at -40 °C) for the crossing rows | CI |
| `bias` | two threshold-difference cores and the ripple ladder: currents, pump current times res_scale, ripple, settling | 183 / 187 / 178 | CI |
| `bbpd` | BBPD decision over a phase error from -45% to +45% of a period, flip points after an early and a late decision | 243 / 293 / 281 | CI |
| `model` | block tables on transistors (the ring deck from the settle run's operating point), then the loop model: lock time, jitter transfer, mode-change runts | 1,088 / 1,073 / 1,085 | CI |
| `loop` | bias settle; preset deck on the ring's part of iliq (every band, then three words after the bias recovers); one run with two closes, the reference shifted before the second, to ten comparisons after the first hold (which must come by comparison 40); the model's tables beside it and the model's step response | 95 + 821 + 1,535 / 82 + 755 + 1,062 / 81 + 895 + 1,030 (stopped), and the tables beside them 1,051 / 1,025 / 1,059 | CI |
| `logic` | Verilator bench around the loop model (50 cases) and the Icarus reset test | 6, no corners | CI |
| `pump` | refbuf, PFD, pump and proportional node on the bias block: currents against vprop, Icp·R, leak, reset pulse, charge against phase error, first comparison after enable | 519 / 611 / 619 | pump bench runs of the PFD's change (pump-tt-1, pump-ss-1, pump-ff-1) |
| `idac` | current DAC on the bias block into a copy of the tail's input: full scale, LSB, DNL at the major carries, settling, then 16 mismatch seeds of one deck each | 358 / 370 / 331 | CI |
| `div` | divider: ratio and first edge at N = 16 and 20, speed range, 3 ps step | 211 / 166 / 290 | divider bench runs of its change (div-tt-3, div-ss-3, div-ff-2) |
| `dualmode` | reset, band search and close on transistors at N = 18 (`make dual-mode`) | 5,502 at tt, before the block changes of this release, not run since | |

The pump and div benches carry no rows and are not part of `signoff run`.

The CI run of commit 01772ce on a clean clone took 41.8 minutes on 8 cores from the start of `make test` to
the verdict (exit 0, `SIGNOFF OPEN`, 20 of 34 rows met, every other one on the pending list), and used 192
processor minutes in all (191.4 user and 0.7 system, as `times` printed it), within the 200. The loop runs set
the wall time: each started at once under `-j 12`, and their preset decks took 755 to 895 s with fifteen runs on
the machine against about 300 s with six. The 35 minutes aimed at are missed, which is open in
`signoff/pending`.

Every loop deck runs in trap with the Sparse 1.3 solver (`klu=0`), because under KLU the closed-loop decks
stopped on "timestep too small" at random reference edges (doc/notes/loop-klu-stall.md), and with a largest
step of 3 ps, which carries the divider at ff (doc/notes/div-ff-operating-point.md).

## Dual-mode tuning on transistors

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
