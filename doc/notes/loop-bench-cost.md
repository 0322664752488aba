# Loop bench over its time budget

CI must finish within 40 minutes and 250 processor minutes, and the loop bench at one corner within 25
minutes of wall time with about twelve signoff runs on the 8 cores. The CI run of 01772ce took 41.8 minutes,
set by the loop runs (preset decks of 755 to 895 s and settling runs of 1,030 to 1,535 s), and the judged ten
comparisons after the hold (lock_error read at the stop threshold) lengthen the settling run by 40 ns.

## Changes

The three dummy dividers on p135, p225 and p315 were whole tspc23 cells held in reset, 183 devices that load
the ring's buffers the same as the divider's first cell. Each is now divload, the twelve clocked devices of
tspc23 with their wire loads, and the nets that the cell's other devices hold at a rail in reset are tied
to that rail. The whole iliq falls from about 964 devices to 817.

The preset sweep runs on iliq_ring, the part of iliq that sets the ring's frequency with the loop open: the
ring, its eight buffers, divload on divclk and on the three dummy phases, the tail, the DAC, the bias, the
proportional node and the disabled pump (which takes the bias's current and leaks into vprop), with the kit
inverters of the band and code lines. The PFD, BBPD, divider chain and the logic's other lines are left out,
about 466 devices. divload stands for the divider's own clock load there, which it undercounts by the eight
clocked devices of the hold and retiming flops.

The model's tables, which the loop bench measures again beside itself, read the ring in windows of 1.6 ns
instead of 2 ns, from 0.7 ns into each window, since within the read windows only the band or the trim moves
and the word moves in the lead-ins alone. The PFD deck has the four probes from -30 to +60 ps in 40 ns instead
of six in 56 ns. The four still bracket the BBPD's flip at every corner and hold the two within 30 ps that the
PFD's figures average, and the proportional node's step has settled by 38 ns. A third change, DAC and pump
windows of 4 ns instead of 6, moved the pump's currents by 2 to 8% without boost and by far more under it,
and the DAC's by 0.1 to 0.4%, so it was taken back.

signoff starts the benches in the order of the configuration, so the loop and model benches now come first.
The bench prints bench_cpu_s at its end, the processor seconds of its own decks and of the tables beside it.

## Cost and agreement

Each figure is the processor time of one ngspice run at tt with about ten runs on the 8 cores. The 8 ns decks
are the preset deck of h-loop-tt-1 cut to its first 8 ns, from that run's settled bias, in build/scratch/cost.

| Deck | Processor time (s) |
| --- | --- |
| preset deck, 8 ns, whole iliq with tspc23 dummies (as at 37b5aea) | 122 |
| the same with divload dummies | 104 |
| the same on iliq_ring | 61 |
| whole preset sweep (52.5 ns) on iliq_ring, scratch run presetring | 381 |

In the bench the preset deck took 901 s of wall time on the whole iliq (h-loop-tt-1) and 525 s on iliq_ring
(h-loop-tt-2), both with ten to twelve runs on the machine.

The tables were measured again by the committed script with the changes, from the netlists and headers of
h-loop-tt-1 and h-loop-ff-1 (scratch runs tables-tt and tables-ff), against those two runs' own tables, with
ten to twelve runs on the machine (wall seconds as the bench prints them):

| Deck | tt before, after | ff before, after | Largest difference in the table |
| --- | --- | --- | --- |
| ring | 957, 538 | 1,037, 546 | 139 ppm at tt, 255 ppm at ff (band 0 at word 0), relative trim gain within 0.7% |
| pfd | 234, 188 | 245, 156 | none: every probe, r and c to the digit |
| whole tables | 1,800, 1,354 | 1,903, 1,410 | |

The whole tables after the change count the DAC and pump deck at its time before, since the scratch runs
carried the 4 ns windows that were taken back. The tables come down by about a quarter, short of the half
aimed at, because the bias settle (215 to 290 s), the
DAC and pump deck and the PFD deck all carry the switched-capacitor bias at a step of 4 ps or less, and none
of them could be shortened without moving an entry.

The preset sweep of h-loop-tt-1 (whole iliq with divload, 901 s of wall time) and the same deck on iliq_ring
(scratch run presetring, from the same settled bias) chose the same band and guess (band 5, word 472). Their
refine windows read 4.98980, 5.02721 and 5.06388 GHz on iliq_ring against 4.99018, 5.02684 and 5.06417 GHz on
the whole iliq, within 76 ppm either way, and the word at 5.0 GHz interpolates to 437.09 against 436.86, so
both give word 437. The band sweep at word 512 agrees within 136 ppm in every band. Both h-loop-tt-1 and
h-loop-ff-1 chose the same band and word as loop4-tt and loop4-ff before divload (band 5 word 437 at tt,
band 3 word 700 at ff).

## Priority

In the CI run of 502b16a twelve benches and the three table runs beside the loop benches shared the 8
cores, and the loop's closed-loop deck ran about 22 s of wall time a nanosecond against some 6 s of
processor time a nanosecond alone. Every deck now runs at nice 10 except the loop bench's own settle, preset
and closed loop, which run at nice 0, so the three loop chains keep a core each while the other benches and
the tables share the rest. Every deck also prints its processor time beside its wall time in the bench's
log (`run_spice`), so a bench's processor time at a corner is the sum of its decks'.

In the CI run of 197a4e9 the three closed-loop decks ran at about 99% of a core each and still took some
15 s of processor time a nanosecond, 2,472 to 2,683 s for 165 to 185 ns, and the loop benches' own decks
took 53 to 57 minutes of wall time. The priority gave the loop its core, so the wall time is the deck's own
processor time.

## Where the closed loop's time goes

The first 8 ns of the closed-loop deck of that CI run at tt (scratch folder cost2, with two helpers' runs on
the machine) took 84.4 s of user time: 2,716 time points, all but one accepted, 4.0 Newton iterations a point, and 86% of
the time in loading the devices' equations. The points come at the 3 ps ceiling of the step almost
everywhere (1,326 of the 1,353 saved points between 120 and 124 ns of the CI run are 3 ps apart), so the
cost is that of the iliq's 817 BSIM-CMG devices at one evaluation a Newton iteration, some 8 ms an
iteration. The 6 s a nanosecond quoted before was that of a parked deck at a coarser step, not of the closed
loop. Load alone does not explain the rest: eight copies of the tables' vrest deck side by side took 30.5 to
33.5 s of processor time each against 31.5 s for one alone (scratch folder par).

The closed loop runs 161 to 181 ns (the second close near 69 ns, then the hold and the ten comparisons after
it), and that alone is 35 to 37 minutes a corner in the CI run of ca1a3c0 (2,093 to 2,189 s of processor
time) and 41 to 45 in that of 197a4e9, over the 25 aimed at. Three corners take 108 to 131 of the 250
processor minutes before any other bench. Within the present method (the whole
iliq on transistors at the preset sweep's step, two closes, the ten comparisons after the hold) CI's budget
cannot be met; a cheaper method would have to shorten the
69 ns before the second close, which the first close spends finding the divider's timing for the placed
error.

## One close and the in-lock window

The closed-loop run now closes once, at the release near 45 ns, and places the error at that close's first
feedback edge (doc/notes/loop-single-close.md), which takes the 24 ns between the two releases out of the
run. It goes on past the ten comparisons after the hold to the end of the in-lock window, 8 reference cycles
that start after the boost has ended (doc/notes/loop-in-lock-window.md). At every corner the hold ended at
comparison 13 or 14 and the boost after comparison 18, so the window spans comparisons 19 to 27 and the run
ends at 153 ns, four comparisons past the ten after the hold. The settling run reads loop.txt from the
twentieth comparison on, the first that can end the ten after a hold, instead of the eleventh.

The closed loop now runs 153 ns against 161 to 169 ns for the two-close bench with the logic's mend. The
table gives each deck's processor seconds in runs h19-loop-tt-3, -ss-3 and -ff-3 (four loop runs with their
tables and other helpers' benches on the 8 cores) beside the closed loop of the two-close bench (runs
r19-mend-loop-tt, -ss, -ff, three loop runs with their tables).

| Corner | Settle | Preset | Closed loop, two closes | Closed loop, one close and window | Chain, one close |
| --- | --- | --- | --- | --- | --- |
| tt | 71 | 175 | 997 (161 ns) | 978 (153 ns) | 1,224 |
| ss | 69 | 172 | 1,015 (169 ns) | 983 (153 ns) | 1,224 |
| ff | 64 | 173 | 1,014 (161 ns) | 1,047 (153 ns) | 1,284 |

The closed loop cost 6.4 to 6.8 s a nanosecond in these runs, 6.0 to 6.3 s in the two-close runs and 12 s in
the CI run of 9537f79. In the CI run of d56df0f, on the final buffer, the closed loop took 1,040, 962 and
1,087 s of processor time at tt, ss and ff (6.3 to 7.1 s a nanosecond) and the chain 1,262, 1,192 and 1,334 s,
within the 40 minutes a corner of design review R56. The whole CI run took 29.0 minutes on 8 cores and
171 processor minutes. On a machine with fewer cores the same processor time stretches the wall time, and
the 12 s a nanosecond of 9537f79's run shows how far a loaded machine can move the figure a corner.

Status: closed for this machine (README, Benches).
