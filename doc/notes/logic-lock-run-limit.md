# Lock missed on a one-sign run of 35 cycles (fixed)

Lock needs a 64-cycle window with no run of one value of late longer than 32 cycles. In the logic bench with the budget tables, 4 of 240 channel placements over one band step (N = 18 and 19, DAC gain 80 and 100% of the tables, and the pump at 55%) settled to within 1 ps but never declared lock, so the watchdog would end them in cal_fail on a reachable channel.

The longest run in a settled loop is set by the DAC's code boundaries, not by the loop's bandwidth. When the wanted frequency lies just above a code, the word sits on the lower code with a small frequency error, and the phase lead gathered during a short visit to the upper code bleeds off slowly. The accumulator then descends at 1/32 code a cycle until it reaches the next boundary down, where the larger error turns the sign. A run therefore lasts up to one code of fine steps (32 cycles) plus the loop's lag. Over the 240 placements the longest runs in lock were 7 to 19 cycles in most placements and 35 cycles at most, both at the budget pump current and at 55% of it. With the ring's relative gain also lowered to 60% of the tables, as at a slow corner, a copy of the bench found runs of up to 35 cycles (2 of 60 placements over 32) at the budget pump current and up to 37 cycles (5 of 60) at 55% of it.

Fixed by a limit of 48 cycles for lock. The slipping override and the drifting hold still fail to lock, since those give either a count error or runs of thousands of cycles, and all 50 cases of the logic bench pass with it (logic bench, run main-logic-1). The loss-of-lock rule stays at 64 cycles. A limit must stay above 32 plus the loop's lag at a fine step of 1/32 code, and a finer step raises the bound with it. At 1/64 code the bound comes to about 67 cycles, above the 64-cycle loss-of-lock rule, so a fine shift of 6 is expected to lose lock in a settled loop (this was not run).

The argument above holds for whole-code DAC steps. The DAC word now carries the accumulator's fraction through a first-order sigma-delta and the step halves past the fine step to a tracking step of 1/512 code (logic-control.md). A settled loop without modulation then shows runs of 2 to 7 cycles with the measured tables of tt, ss and ff, so the lock limit of 48 cycles keeps its margin. The loss-of-lock rule went to 256 cycles, because runs under reference modulation are no longer bounded by the integral path.

Fixed: the lock detector accepts a one-sign run of up to 48 cycles in the lock window.
