# Coarse step spent during pull-in

The step used to halve at every change of sign of late. In a behavioural loop model (type-1 proportional path clamped at ±10%, 250 MHz reference, 4.0 GHz target in band 3) the phase transient after the close changed the sign of late four times in the first 20 cycles. The step fell from 8 codes to 1/4 code while the word was still near 8, and the word then took about 1,460 cycles to reach 366, close to the 2,000-cycle watchdog. In other runs the step reached the fine step with the word below 48, so the near-edge rule moved the band down although the loop needed a higher word, and the watchdog then raised cal_fail. The same happens when the loop slips cycles, because late then alternates at the beat frequency.

This is fixed. Sign changes are now ignored for 32 cycles after every close, a gear must be held for 8 cycles before it can halve, and a band move closes again in the coarse gear from a preload one band step (a register field) away. With the budget tables every channel at 12 placements over one band step locked within 1.57 µs of reset at DAC gains of 80, 100 and 120% of the tables (logic bench, cases placements_gain80 to placements_gain120), apart from the placements that the lock rule misses for another reason (logic-lock-run-limit.md).

The budget tables do not reproduce the slow pull-in of the slow corner's ring tables. With them the bench gives the same result when the blanking or the dwell is removed from a copy of the logic. The gears are judged on the corner tables by the model's lock time over every channel.

Fixed: the accumulator ignores sign changes for 32 cycles after a close and holds each gear for 8 cycles before it halves.
