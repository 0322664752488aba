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
close's first comparison. The logic bench case stale_late runs the same close from a stored word twice, with
late left low and then high from before it, and fails when the boost lasts a different number of comparisons.
The removal copy first-track shows that it catches the old logic, and the bench's other 61 cases give the same
results (dither_top stays the listed miss). The mend, the case and the removal are on branch stale-late
(15cede7). They are not in the IP yet, because the transistor loop has run with the mend only on the held-out
tail and DAC branch (runs s3-logic-loop-tt-1 and -ss-1, where the boost lasted until the first real change of
sign), and a change of the boost's length changes every close that the lock rows judge.

The loop bench was then run on branch stale-late itself, this release with the mend and nothing else (runs
stale-loop-tt-1, -ss-1, -ff-1), after the release's CI run:

| Corner | Errors after the second close (ps) | Hold ends at | lock_error (ps) | model_agreement (%) |
| --- | --- | --- | --- | --- |
| tt | -27.8 -18.5 -10.8 -5.7 -3.5 -2.4 -2.1 -2.1 -1.9 -1.7 -1.7 -1.8 -1.6 -1.4 -1.2 -1.1 -1.1 -1.1 -1.1 -1.2 | 13 | 1.46 | 8.54 |
| ss | -29.5 -24.6 -19.0 -14.2 -10.4 -7.9 -5.9 -4.5 -3.4 -2.7 -2.3 -2.2 -2.0 -1.8 -1.6 -1.5 -1.4 -1.4 -1.3 -1.3 -1.4 -1.4 | 15 | 1.56 | 2.91 |
| ff | -33.8 -20.7 -10.5 -4.3 -2.0 -1.3 -1.1 -1.2 -0.9 -0.8 -0.9 -1.1 -0.9 -0.8 -0.7 -0.7 -0.6 -0.6 | 13 | 0.79 | 4.27 |

count_error is 0 and correction_sign 1 at every corner. With the boost held until a real change of sign,
the error no longer stalls near -5 ps at tt and -10 ps at ss, and the transistors follow the model within
about 2 ps. The branch waits only for a CI run that carries it.

Status: open (pending logic-stale-late).
