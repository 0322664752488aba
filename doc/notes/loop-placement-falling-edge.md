# Second close not placed: the word lands after the placement pause

The first loop runs after the DAC code register moved to the falling reference edge (h-loop-tt-1 and
h-loop-ff-1, commit 89dfee5) both stopped at the second close's placement with "place.awk: the code lines at
the first release differ from those at the stop", after 1,753 s of the closed-loop deck at tt.

The placement reads the code lines up to a pause 5 ns after the restart opens the pump, and takes the last
settled state there as the preset. With the register on the rising edge the band and the word were both on
the lines by then. Now the band moves on the rising edge (61.10 ns at tt) and the word half a reference period
later on the falling edge (63.09 ns), while the pause fell at 62.08 ns. The last state read was therefore band 5
at word 0, which the first release (45.09 ns, band 5 at word 437) did not carry. The first close in the same
run shows the same order: band at 37.10 ns, word at 39.09 ns, release at 45.09 ns.

Fix. The pause waits 9 ns instead of 5, one reference period longer, so that it still falls 1 ns into a high
level of the reference, now the one after the word has landed, and before the second release at 69.09 ns.
Both closes keep the same course from the word to the release (24 ns apart), so the shift that places the
first error is laid out as before.

With the longer pause h-loop-tt-2 placed the second close at 69.02 ns at tt, with the reference shifted by
-65.5 ps for a first error of -30 ps, 95.7 ps from the divider's edge (first close's error -115.3 ps, ring
period 200.11 ps before the first release). The first comparison then read +6.1 ps, 36 ps from the error
aimed at, and the errors rose over the next ten comparisons: 6.1, 13.1, 14.6, 13.1, 13.6, 14.7, 16.2, 17.7,
19.2, 20.7 and 22.1 ps, with vprop 0.4 to 0.7 mV above vrest. The bench's own check (the first comparison
within 20 ps of the placed error) fails such a run. The placement's rule that both closes run the same
course from the preset to the release no longer holds to within the 20 ps, and the first close's error
(-115.3 ps against -54.1 ps in loop4-tt) suggests that the logic's close now differs between the two closes.

Status: open. The pause is mended, the placement is not (lock_transistors in signoff/pending).
