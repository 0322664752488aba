# First decision after a close

The accumulator ran from the first reference cycle in S_TRACK. The divider leaves reset as the state enters
S_TRACK, so no comparison falls in that cycle, and the late flag sampled on its falling edge still holds the
BBPD's last decision from before the close. The first integral step of every close was taken on that flag, and
for a close from a stored word the boost's pull counter read it as a change of sign as soon as the first real
decision differed.

The loop bench showed it once it wrote cp_boost_n and late_l (runs s3-loop-tt-1 and s3-loop-ss-1). The first
close had left late high (its first error +39.7 ps at tt and +18.8 ps at ss), the second close's errors were
all of the other sign, and the pump left its boost after three comparisons where the rule gives sixteen. The
loop model, on the same logic, had left late low after its own first close and kept the boost for seventeen,
so at ss the two pulled in at different rates and model_agreement read 21.8%. At ff the first close left late
at the second close's sign and both kept the boost.

## Fix

The sequencer holds acc_run low for the first cycle in S_TRACK, so the first decision taken is that of the
close's first comparison. The mend was made again from this note, because the branch that first carried it
never reached the repository.

The logic bench case stale_late runs the same close from a stored word twice, as the loop bench makes its
second close: band-override with a DAC preload, a first close to lock, then the preload again and a restart.
The bench holds the logic's late input low in the first run and high in the second, from the restart until the
pump opens, and the case fails when the boost lasts a different number of comparisons in the two runs, or
does not end. In run h19-meas-logic-1 (commit 29c2256) the boost lasts 17 comparisons in both runs, and 61 of
the 62 cases pass, dither_top being the listed miss.

The removal first-track puts the old first cycle back in a copy of the logic. stale_late then fails with the
boost lasting 16 comparisons after late was left low and 3 after it was left high, as the transistors did.
`make logic-removals` catches 9 of its 11 removals in run h19-meas-logic-removals-1 (logic-removals.md).

The loop bench ran on the IP with the mend (runs r19-mend-loop-tt, -ss and -ff, the present two-close bench at
commit 4b0108e). The transistors and the model both kept the boost for the first 18 comparisons of the judged
close at every corner.

| Corner | Errors after the close (ps), first twelve | Hold ends at | lock_error (ps) | model_agreement (%) |
| --- | --- | --- | --- | --- |
| tt | -27.8 -18.5 -10.8 -5.7 -3.5 -2.4 -2.1 -2.1 -1.9 -1.7 -1.7 -1.8 | 13 | 1.46 | 8.54 |
| ss | -29.5 -24.6 -19.0 -14.2 -10.4 -7.9 -5.9 -4.5 -3.4 -2.7 -2.3 -2.2 | 15 | 1.56 | 2.91 |
| ff | -33.8 -20.7 -10.5 -4.3 -2.0 -1.3 -1.1 -1.2 -0.9 -0.8 -0.9 -1.1 | 13 | 0.79 | 4.27 |

count_error is 0 and correction_sign 1 at every corner. With the boost held until a real change of sign the
error no longer stalls near -5 ps at tt and -10 ps at ss. An earlier attempt at the same mend on a helper
branch that was never merged (runs stale-loop-tt-1, -ss-1, -ff-1) had given the same figures.
