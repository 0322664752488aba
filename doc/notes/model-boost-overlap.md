# Pump charge per comparison

The loop model takes the pump's charge for each comparison from a charge table measured in the tables' PFD deck, plain and under boost, in place of currents integrated over the PFD's pulses.

## Cause

With the pump's currents from the steady windows of the blocks deck, the model settled about 10 ps away from the transistors at ss and ff (model_agreement 26.8% and 25.0% on the files of s2-loop-ss-1 and s2-loop-ff-1), and met tt with 3.54% only after the boosted overlap was replaced by the plain one scaled by the boost's gain. The steady both-on current put the pump's zero at -5.8, -0.1 and -10.6 ps at tt, ss and ff.

The PFD deck was run again in a copy of each saved run with the current in vhold written out. The charge of each comparison, taken over the 4 ns around its reference edge, shows three things.

- The 1.8 ns lead cycle before each probe droops the pump's sources, so the next comparison's charge is 0.1 to 0.25 fC off plain and about 0.5 fC off under boost. At tt a -19.7 ps comparison gives -0.577 fC after that cycle and -0.449 fC after one of its own skew.
- After a comparison of its own skew, the plain charge at tt is the one-sided steady current over the net width to within 0.04 fC from -20 to +10 ps, so the PFD's 37 ps overlap adds almost nothing there, where the steady both-on entry had added +0.14 fC. At -50 and +40 ps the charge falls 0.06 and 0.14 fC short of the steady current.
- The boosted pump carries state from one comparison to the next. Two equal comparisons in a row differ by up to 0.35 fC at tt and 0.45 fC at ff, and after a comparison 60 ps away the charge moves by up to 1.1 fC. Boost turned on mid-deck moved a charge 6 ns later by up to 2 fC, and boost turned off moved it by 0.03 fC at most.

The transistor loop gives a check. Its charge per comparison, from vprop in loop.txt as c·Δv plus the integral of (vprop - vrest)/r over each 4 ns, is -0.097 fC at -5.05 ps in s2-loop-tt-1, -0.178 fC at -10.07 ps in s2-loop-ss-1 and between -0.02 and +0.04 fC near -1 ps in s2-loop-ff-1. The new plain table gives -0.174, -0.189 and -0.116 fC there, 0.08, 0.01 and about 0.1 fC away, and the steady currents had given +0.018, -0.201 and +0.297 fC, 0.12, 0.02 and about 0.3 fC away.

## Fix

The PFD deck runs its probes at 0, +30, -30 and +60 ps (nominal) in that order, each twice in a row, the first also on the lead edge. The first two run under boost and the last two plain, and the charge is read from each probe's second comparison. The tables take `charge_width0`, `charge_width1`, `charge0` and `charge1` from the plain probes and `charge_boost_*` from the boosted ones. The PFD's figures still come from the probes within 30 ps, and the BBPD's bracket is read from the probes sorted by skew, so bbpd_coarse and bbpd_fine run as before.

A comparison of net width w puts q(w, v) = i(w, v)·|w| + Δq(w)·s(v) into vprop, as "Loop model and logic testbench" gives it under Blocks. The one-sided current flows while one side is on, nothing flows while both are on, and the remainder Δq lands on c when the PFD resets. The PFD's offset is part of the measured charge, so the model's PFD now clears both sides together.

The deck keeps its 40 ns and its cost. At tt on the shared machine the old deck took 78.5 processor seconds in a copy of s2-loop-tt-1, and the new one 79 to 91 s in the same copy and 73 s in s3-model-tt-1, which is within the machine's spread. pfd_reset stays within 0.001 ps of the saved tables, and pfd_offset moves by 0.005 to 0.015 ps, which the model no longer uses.

## Results

On the files of the saved loop runs, with only the PFD deck rerun in a copy of each and agree.sh run as the loop bench calls it:

| corner | loop run | before | after | worst comparison |
| --- | --- | --- | --- | --- |
| tt | s2-loop-tt-1 | 3.54% | 12.93% | 22 |
| ss | s2-loop-ss-1 | 26.8% | 22.45% | 12 |
| ff | s2-loop-ff-1 | 25.0% | 4.28% | 2 |

Three attempts were recorded. The first took the boosted probes at -30 and +60 ps with boost turned on again mid-deck and gave 21.8%, 23.7% and 15.6%. The second put the boosted probes first behind the 1.8 ns lead cycle and gave 24.9%, 21.6% and 12.5%. Both were read with the edges' level at 0.35 V at every corner rather than at half the corner's supply. The third is the deck above.

The model bench's rows with the charge table, against the CI run of 197a4e9:

| corner | run | lock time | bandwidth | peaking | CI lock time | CI bandwidth | CI peaking |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | s3-model-tt-1 | 0.859 µs | 4.80 to 5.04 MHz | 1.07 dB | 0.81 µs | 5.22 to 5.50 MHz | 1.03 dB |
| ss | s3-model-ss-1 | 0.754 µs | 3.41 to 4.13 MHz | 1.42 dB | 0.70 µs | 3.41 to 4.06 MHz | 1.44 dB |
| ff | s3-model-ff-1 | 0.791 µs | 4.25 to 4.29 MHz | 1.25 dB | 1.07 µs | 4.74 to 4.77 MHz | 1.13 dB |

Their decks took 732, 695 and 889 processor seconds, the PFD deck 73, 75 and 97 s of them.

## ss

At ss the transistors slow down after the third comparison and then drift from -12 to -4.7 ps over 24 comparisons, while the model runs on to -2 ps by comparison 12. The model holds boost for 16 comparisons at tt and ss, since its BBPD does not change sign. The transistors' charge per comparison from the fourth comparison on (-0.30 fC at -14.5 ps, -0.25 fC at -12.2 ps) matches the plain table (-0.28 and -0.23 fC) and not the boosted one (-0.99 and -0.81 fC), so the transistors appear to leave boost after three comparisons. The loop bench writes neither cp_boost nor late, so this cannot be read back. A copy of bbpd_coarse with each probe after one of its own skew flips between -0.1 and +3.8 ps at the pins, so the BBPD alone does not explain an early change of sign.

The ring's frequency at the preset also matters. The refine windows at ss end at word 705, and agree.sh extrapolates them to 5.000008 GHz at word 761. The transistors' periods and vprop over comparisons 6 to 20 put the ring at 5.00023 GHz at vrest, with the word dithering. With the ring at 5.0003 GHz the model gives 19.3%.

The loop bench now writes cp_boost_n and late_l and reads the ring at the preset word in a fourth window.
In runs s3-loop-tt-1, -ss-1 and -ff-1, on the same preset words and closed-loop decks as the s2-loop runs, the
transistors kept the boost for 3, 3 and 17 comparisons and the model for 17 at every corner. At tt and ss the
logic's late flag at the first falling reference edge after the close still held the first close's decision,
whose sign was the other way, and the pull counter took it for a change of sign (logic-stale-late). The
fourth window read 5.00007 GHz at word 761 at ss, against the 5.000008 GHz that the three windows gave.
model_agreement read 10.34%, 21.77% and 4.27% at tt, ss and ff.

With the logic's mend (logic-stale-late) both keep the boost for 18 comparisons, and model_agreement is 8.54%,
2.91% and 4.27% (runs r19-mend-loop-tt, -ss, -ff).
