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

Status: open (pending logic-stale-late).
