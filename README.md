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
| lock_transistors_typical, lock_transistors (ps) | at most 10 | 380, unmet | | stopped | `loop` settling run: ring and divider behavioural, fitted at the corner, all else transistors |
| lock_cycle_count | 0 | -7, unmet | -14, unmet | stopped | `loop`, ten reference cycles on transistors alone |
| lock_correction_sign | 1 | 1 | 1 | stopped | `loop`, ten reference cycles on transistors alone |
| logic_bench (failed checks) | 0 | 0 of 12 cases | | | `logic`, Verilator bench around the loop model |
| logic_reset (unknown outputs) | 0 | 0 | | | `logic`, Icarus reset test |
| bbpd_sign (project row) | 0 | 0 | 1 | 0 | `bbpd`, transistors |

The loop figures above come from runs of the loop bench's own scripts at each corner, outside `signoff`,
in the state of the bench that CI runs: the settling run at tt, and the ten cycles on transistors at tt, ss
and ff from the settle and preset of a CI run. Both runs start with the preset error placed exactly (-30.4 ps
at the first comparison at every corner) and correct it in the right direction, but in both the ring then runs
3 to 4% slower than the bench's own ring sweep measured at the same band and word, so the loop does not hold
lock: the settling run ends with vprop 70 mV above rest and 134 ps of error still falling after 15 cycles, and
the run on transistors slips 7 ring cycles in 10 reference cycles at tt and 14 at ss. At ff the loop bench
stops on "timestep too small": the settling run's first pass at 37 ns inside the BBPD (CI run), and the run on
transistors at 4.3 ns at the reference input. The lock rows are therefore open
in `signoff/pending`.

Every other row (quadrature error, lock time, bandwidth, peaking, random jitter, mode-change runts, model
agreement, reference spur, period jitter, power, and the logic's slack and routing) has no bench yet and is
listed in `signoff/pending`.

The whole closed loop on transistors at typical, without behavioural blocks, is `make loop-full`:

No result is recorded yet. Its one run at typical stopped at 35 ns on "timestep too small", before the logic
deck had its 1 kohm line drivers and more Newton iterations, and was not repeated.

The loop was first closed with every block behavioural (`spice/behav/`, the logic in d_cosim) at typical,
with the first behavioural ring of the project's history: it settled within 5 reference cycles to a worst
error of 4.5 ps over the last ten, with a cycle count error of 0 and a correction of the right sign (loop
bench with every block behavioural, 875 s). Its first comparison read +137 ps, not the intended -30 ps, because
the bench then still placed the reference from a feedback edge that a reference edge had already disturbed.
The blocks were not swapped for transistors one at a time after that: the transistor blocks arrived together
and went into the loop at once.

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
| `spice/` | one hand-written subcircuit a block, `iliq.sp` with the instances only, `behav/` with the behavioural blocks used to close the loop first and for the fallback settling run |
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
the CPU time. `signoff run` runs the benches that carry rows (ring, bbpd, loop, logic) at every corner
in parallel.

| Bench | What it runs | CPU at tt / ss / ff |
| --- | --- | --- |
| `ring` | ring, tail, bands and buffers: the 16 band ends, the vprop and DAC gains, a band change for runts | 281 s / 229 s / 230 s |
| `bbpd` | BBPD decision over a phase error from -45% to +45% of a period | 135 s / 145 s / 156 s |
| `loop` | bias settle, ring sweep for the preset, the two-run closed loop | about 3,600 s at tt (settle 80, sweep and refine 560, tail fit 10, first run 720, settling run 1,390, transistor runs 810) |
| `logic` | Verilator bench around the loop model (12 cases) and the Icarus reset test | 2 s, no corners |
| `pump` | refbuf, PFD, pump and proportional node: currents against vprop, reset pulse, charge against phase error | 297 s / 322 s / 324 s |
| `bias` | switched-capacitor beta multiplier: currents, ripple, settling | 75 s / 70 s / 82 s |
| `idac` | current DAC: full scale, LSB, DNL at the major carries, settling | 38 s / 37 s / 38 s |
| `div` | divider: ratio and first edge at N = 16 and 20, speed range | 274 s / 286 s / failed |
| `loopfull` | the whole closed loop on transistors (`make loop-full`) | not completed |
| `dualmode` | reset, band search and close on transistors at N = 18 (`make dual-mode`) | not completed |

The ring figures come from `signoff sim signoff/iliq.toml ring --corner CORNER` with the bench as committed;
the other block figures and CPU times are the block benches' own runs at each corner. The `div` bench does
not run at ff: its operating point fails at the clock input (doc/notes/div-ff-operating-point.md).

## Dual-mode tuning on transistors

`make dual-mode` runs reset, the band search and the close on transistors at typical for N = 18 (ratio 2),
with the logic in d_cosim and the bias wait shortened by a register write because the bias starts settled. It
prints every race (the band at each release of the divider), the band kept, the close, and the phase error of
each reference cycle after the close (`first100.txt` in its run folder).

No result is recorded yet. Its runs at typical stopped at 43 ns, which by the logic's schedule falls in the first race, on "timestep too small"
at the DAC's bias node, with and without the larger iteration limit, so neither the races' decisions nor the
100 cycles after the close are recorded.

## Loop cost

`make cost` runs the whole transistor deck, parked with the ring running, for five reference cycles at 50 and at
200 points a ring cycle, and prints the CPU seconds a reference cycle.

| Points a ring cycle | Seconds a reference cycle | Run |
| --- | --- | --- |
| 50 | 50 | `make cost` at tt, two reference cycles parked, wall time of one thread |
| 200 | 138 | the same run |

In the closed-loop decks, with the logic's bridges, the settling run took 1,388 s for 120 ns (30 reference
cycles) at tt, about 46 s a reference cycle.
