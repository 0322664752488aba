# Logic rule removals

Each rule that design review R35, R36 and R42 added to the logic, and the first cycle that the accumulator skips after a close (R45), is removed in turn from a copy of rtl/, and the logic bench is built against the copy. A removal is caught when the case named on the patch's Case line fails. The patches are in tests/cases/logic-removals/, one rule each, and every patch opens by saying that it plants a deliberate test bug. `make logic-removals` runs them (tests/cases/logic-removals/run.sh), leaving each copy, its build log and its bench log in build/logic-removals/. The script prints one line a removal and the figures removals, caught, missed and broken, and it fails when a removal is missed or a copy does not build or run. It takes 3 to 8 minutes (3.4 processor minutes in run h19-meas-logic-removals-1, 6.3 in h-logic-removals-2), most of it in the Verilator builds, so it is not part of `make unit`.

The table comes from run h19-meas-logic-removals-1 (commit 29c2256), which caught 9 of the 11 removals. Runs h-logic-removals-1 (commit bcd0c87) and h-logic-removals-2 (commit 7349f48), made before first-track existed, gave the same for the other ten. dither_top fails in every copy, as it does in the logic itself (logic-dither-top.md), and is left out of the last column.

| Removal | Rule removed | Case | Caught | Other cases that failed |
|---|---|---|---|---|
| fine-floor | the fine step is the floor until lock | stored_word_off13 | no | none |
| stored-word-in-normal | a stored word is used only in band-override and integral-hold | stale_stored_word | yes | none |
| warm-run | a close from a stored word goes coarse after 48 cycles of one sign | stored_word_off13 | yes | none |
| warm-slip | a close from a stored word goes coarse at a slipped window | stored_word_off600 | yes | none |
| band-rules-after-lock | the band rules act only before lock | drift_after_lock | no | none |
| band-rules-any-mode | the band rules act only in normal mode | override_in_margin | yes | dither_top_override, watchdog_mode_change, restart_late |
| edge-loss | a word in the edge margin is a loss of lock in normal mode | drift_after_lock | yes | none |
| edge-loss-any-mode | the edge margin is judged in normal mode only | override_in_margin | yes | dither_top_override |
| sign-loss-in-hold | integral-hold judges the count only | hold_one_sign | yes | integral_hold, hold_drift_small, mode_0_to_1, mode_1_to_0, mode_1_to_2, mode_1_to_3, mode_2_to_1, mode_3_to_1 |
| loss-keeps-tracking | a loss in normal mode calibrates again from the race | drift_after_lock | yes | lol_frequency_step |
| first-track | the accumulator skips the first cycle in S_TRACK, whose late flag is from before the close | stale_late | yes | none |

Two removals are missed. Both stay listed here.

Without the fine floor, a close from a stored word still halves to the tracking step during its pull-in, but any offset above about 1/16 code then gives a run of 48 cycles of one sign, and the warm-run rule sends the close back to the coarse gear. stored_word_off13 locks 1284 ns after its close with the floor removed, as it does with the floor in place. In a close after a race or a band move the step halves only at a change of sign, and a word that is off by more than the step leaves late at one sign, so the halving stops by itself. The floor therefore shows in no case of the bench while the warm-run rule is in place.

The band rules after lock cannot act in normal mode while the edge-margin loss is in place. The near-end rules act at the same codes (below 48 and above 975) as the edge margin, and the zero-run and top-code rules need a word at 0 or 1023, which passes the margin first. The loss of lock is taken ahead of a band move in the same cycle, so removing the before-lock condition changes nothing that the bench or the loop can see.

The lock run limit is not among the removals, because no case tells 32 from 48 (logic-lock-run-limit.md).
