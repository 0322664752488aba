# ILIQ

ILIQ is a 4.0 to 5.0 GHz quadrature clock IP for the DRAM PHY of an accelerator chip, designed at transistor
level on the ASAP7 predictive FinFET models at 0.7 V ±5% and -40 to 125 °C. A 250 MHz reference is multiplied
by an integer N from 16 to 20. Four phases at 0°, 90°, 180° and 270° leave the IP, each into 10 fF of clock
tree, with lock, loss-of-lock and calibration-failed flags.

The loop is a hybrid ring PLL. A tristate PFD of TSPC flops drives a current-steering charge pump into an RC
proportional node, which trims the tail current of a four-stage pseudo-differential current-starved ring. A
sense-amplifier bang-bang detector feeds a 16-bit digital accumulator clocked at the reference, whose top ten
bits set a binary current DAC into the same tail. Eight switched-capacitor bands cover the range. After reset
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

| Row of the specification | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| range_bottom (GHz) | at most 4.0 | 2.86 | 2.38 | 3.58 | `ring`, transistors |
| range_top (GHz) | at least 5.0 | 6.52 | 5.11 | 8.07 | `ring`, transistors |
| band_overlap (%) | at least 25 | 43.9 | 48.7 | 35.8 | `ring`, transistors |
| band_change_runts | 0 | 0 | 0 | 0 | `ring`, transistors |
| range_bottom_fast_hot (GHz), ff at 125 °C and 0.665 V | at most 4.0 | | | 3.71 | `ring`, transistors |
| range_top_slow_cold (GHz), ss at -40 °C | at least 5.0 | | 5.40 | | `ring`, transistors |
| lock_transistors_typical, lock_transistors (ps) | at most 10 | 2.30 | 24.5, unmet | stopped | `loop`, whole loop on transistors |
| lock_cycle_count | 0 | 0 | 0 | stopped | `loop`, whole loop on transistors |
| lock_correction_sign | 1 | 0, unmet | 0, unmet | stopped | `loop`, whole loop on transistors |
| logic_bench (failed checks) | 0 | 0 of 12 cases | | | `logic`, Verilator bench around the loop model |
| logic_reset (unknown outputs) | 0 | 0 | | | `logic`, Icarus reset test |
| bbpd_sign (project row) | 0 | 0 | 1 | 0 | `bbpd`, transistors |

The ring figures come from `signoff sim signoff/iliq.toml ring --corner CORNER`, which also runs each corner at
-40 °C and at 125 °C with 0.665 V for the two crossing rows. The ring bench still drives the tail from an ideal
10 µA scaled by cap_scale, not from the bias block and the DAC, so the range rows do not yet carry the bias's
temperature drift. That item is open in `signoff/pending`.

The loop figures come from runs of the committed `loop` bench script at tt and ss, started by hand with the
corner's header and netlist as signoff builds them, one ngspice thread each. The loop bench runs the whole IP
on transistors with the logic in d_cosim. It settles the bias, sweeps the ring for the band and word
nearest 5.0 GHz at N = 20, writes them to the logic's registers for a band-override close with a preloaded
word, and runs once up to the first feedback edge after the close. It then delays the whole reference train so
that the first comparison reads -30 ps, and runs 24 reference cycles after the close. The word on the DAC's code
lines 2 ns after the close is read back and must equal the preset, and the first comparison must lie within
20 ps of the placed error.

At tt the preset was band 5, word 361, and the code lines carried 361 at the close. The first comparison read
-38.4 ps against the -30 ps aimed at. The error grew to -65.9 ps at the third comparison, then fell, held within
10 ps from the tenth comparison on, and ended with a worst of 2.3 ps over the last ten. The ring counted exactly
10·N cycles in the last ten reference cycles, and the word settled at 354 to 356.

The first correction still reads 0 at tt. At the first comparison the feedback edge came 36 ps early, the down
switch was on for 95 ps and the up switch for 55 ps, yet vprop rose by 8 mV while both were on. The pump's
source and sink currents therefore differ widely in the first cycles after the pump is enabled. The pump's
servo, which is left open while the pump is disabled, is the suspect, and the item is open in
`signoff/pending`. The next three comparisons, the ones read, pumped the right way.

At ss (band 7, word 713 at the close) the first comparison read -30.2 ps. The error grew to -35.4 ps, crossed
zero at the ninth comparison, reached 24.5 ps at the nineteenth and was back at 16.4 ps at the last, so it had
not settled in 24 cycles. A bang-bang integral path settles the phase at the BBPD's offset, which the BBPD
bench reads as 22.6 ps at ss.

At ff every closed-loop deck stops on "timestep too small" in its first run, between 29.7 and 32 ns, as the
divider starts counting, so ff has no loop figures. Both corners are open in `signoff/pending`.

The loop was first closed with every block behavioural (`spice/behav/`, the logic in d_cosim) at typical: it
settled within 5 reference cycles to a worst error of 4.5 ps over the last ten, with a cycle count error of 0
(loop bench of that time with every block behavioural, 875 s). The blocks were not then swapped for
transistors one at a time. The transistor blocks went into the loop together, and that item stays open.

Every figure names its run: the bench, the corner, and whether the blocks were transistors (schematic with
0.15 fF on every local net), behavioural, or the loop model. No layout exists, so no figure is extracted. The
rows not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine: its last line is the verdict, and
only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is a listed open item). It also needs
ngspice 45 with OSDI and d_cosim, Verilator 5, Icarus Verilog 13, Yosys, g++ and make, and the ASAP7 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian packages and checks for the rest.

| Command | What it does |
| --- | --- |
| `make loop-tt` | builds everything and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | builds everything, runs the unit tests of the measurements and the model, then `signoff run signoff/iliq.toml` |
| `make dual-mode` | reset, band search and close on transistors at typical for N = 18, with the first 100 reference cycles after the close |
| `make cost` | ngspice CPU time a reference cycle of the whole transistor deck at 50 and 200 points a ring cycle |

## Repository

| Path | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a block, `iliq.sp` with the instances only, `behav/` with the behavioural blocks used to close the loop first |
| `rtl/` | the control logic in SystemVerilog (top `iliq_ctrl`) |
| `benches/` | the benches that `signoff` runs, one folder each, and the d_cosim wrapper of the logic |
| `meas/` | the measurement tool `iliq-meas` (frequency, runts, lock, phase trace, period jitter, spur, quadrature) and its tests |
| `model/` | the event-driven C++ loop model around the Verilated logic, and its tests |
| `tb/` | the self-checking logic bench around the model, and the reset test in Icarus |
| `signoff/` | the configuration, the locked limits copied from the lock, and the pending list |
| `doc/` | the design review table and a note for each design failure |

## Benches

Times are those of one ngspice thread (the benches run their simulations one after another), taken as the
wall time of each deck while other single-thread runs shared the 8-core machine, so they are upper bounds of
the CPU time. `signoff run` runs the benches that carry rows (ring, bbpd, loop, logic) at every corner in
parallel, and the ring bench once more at each corner for each crossing row.

| Bench | What it runs | CPU at tt / ss / ff |
| --- | --- | --- |
| `ring` | ring, tail, bands and buffers: the 16 band ends, the vprop and DAC gains, a band change for runts | 146 s / 158 s / 130 s, and 107 s (ff at 125 °C) and 162 s (ss at -40 °C) for the crossing rows |
| `bbpd` | BBPD decision over a phase error from -45% to +45% of a period | 96 s / 94 s / 95 s |
| `loop` | bias settle, ring sweep and refinement, first run to the close, 24 cycles after the close | 1,847 s / 1,734 s / 636 s to the stop in its first run at 32 ns (settle 51, sweep 174, refinement 104, first run 358, settling run 1,160 at tt) |
| `logic` | Verilator bench around the loop model (12 cases) and the Icarus reset test | 2 s, no corners |
| `pump` | refbuf, PFD, pump and proportional node: currents against vprop, reset pulse, charge against phase error | 297 s / 322 s / 324 s |
| `bias` | switched-capacitor beta multiplier: currents, ripple, settling | 75 s / 70 s / 82 s |
| `idac` | current DAC: full scale, LSB, DNL at the major carries, settling | 38 s / 37 s / 38 s |
| `div` | divider: ratio and first edge at N = 16 and 20, speed range | 274 s / 286 s / failed |
| `dualmode` | reset, band search and close on transistors at N = 18 (`make dual-mode`) | 5,502 s at tt |

The ring, bbpd and loop times are the sums of their decks' times in the CI run of commit b9bd183 on a clean
clone. That whole `.ci/run` took 31.6 minutes on 8 cores, about 87 minutes of ngspice time over all benches,
and gave the same loop figures at tt and ss as the runs named in the results. The other block figures and times
are the block benches' own runs at each corner from before this change. The `div` bench does not run at ff, because
its operating point fails at the clock input (doc/notes/div-ff-operating-point.md).

Every loop deck runs in trap with the Sparse 1.3 solver (`klu=0`), because under KLU the closed-loop decks
stopped on "timestep too small" at random reference edges (doc/notes/loop-klu-stall.md).

## Dual-mode tuning on transistors

`make dual-mode` runs reset, the band search and the close on transistors at typical for N = 18 (ratio 2),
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

`make cost` runs the whole transistor deck, parked with the ring running, for two reference cycles at 50 and at
200 points a ring cycle, and prints the CPU seconds a reference cycle. Its `signoff sim` then reports the loop
rows as not measured and exits non-zero, because the cost mode prints no loop figures.

| Points a ring cycle | Seconds a reference cycle | Run |
| --- | --- | --- |
| 50 | 35.1 | `make cost` at tt, process CPU time of the bench, with six other single-thread runs on the machine |
| 200 | 87.1 | the same run |

The closed-loop decks with the logic's bridges take 1,125 s for the 141 ns of the settling run at tt, 32 s a reference cycle, in the run named in the results.
