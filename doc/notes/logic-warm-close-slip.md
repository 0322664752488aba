# A far stored word slips instead of running one sign

A close from a stored word starts at the fine step and was to go back to the coarse gear only after 48 cycles of one sign of late before lock. In the logic bench the case stored_word_off600 (N = 19 forced into band 5, the settled word 258 stored as 858) never declared lock. The ring starts about 10% fast, beyond what the proportional path holds, so the loop slips a cycle every few reference cycles and late changes sign with every slip. No run reaches 48 cycles, and the fine step moves the word by 2 codes in 64 cycles, so the watchdog would end the close in cal_fail.

A slip shows in the lock detector as a window whose feedback count is not 64. A close from a stored word now also goes back to the coarse gear at such a window before lock. The first window after a close is not judged, because the divider starts with it and its count came up short on every close, which sent every close from a stored word to the coarse gear after 64 cycles. With both rules stored_word_off600 locks 1796 ns after its close and stored_word_off13 1284 ns after it (logic bench, run h-logic-1).

A stored word one code off (preload_close, word 259 stored against a settled 258) now declares lock 1284 ns after the close, where the earlier logic took 516 ns with the exact word stored. At the fine step one code needs 32 cycles of one sign, and with the loop's lag the run reaches 48, so such a close also goes back to the coarse gear. The tracking step before lock took the earlier logic to the same word faster, but it also left a 13-code error in place for thousands of cycles (design review R35).

Fixed: a close from a stored word goes back to the coarse gear at a run of 48 cycles of one sign or at a slipped window, both before lock.
