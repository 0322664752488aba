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

The preset sweep of h-loop-tt-1 (whole iliq with divload, 901 s of wall time) and the same deck on iliq_ring
(scratch run presetring, from the same settled bias) chose the same band and guess (band 5, word 472). Their
refine windows read 4.98980, 5.02721 and 5.06388 GHz on iliq_ring against 4.99018, 5.02684 and 5.06417 GHz on
the whole iliq, within 76 ppm either way, and the word at 5.0 GHz interpolates to 437.09 against 436.86, so
both give word 437. The band sweep at word 512 agrees within 136 ppm in every band. Both h-loop-tt-1 and
h-loop-ff-1 chose the same band and word as loop4-tt and loop4-ff before divload (band 5 word 437 at tt,
band 3 word 700 at ff).

Status: open under ci-time. The loop bench's settling run alone needs about 1,800 s of wall time to the
second close with the machine shared as above (h-loop-tt-1 reached 62 ns in 1,753 s), so a corner cannot
finish in 25 minutes with the present deck whatever the preset costs.
