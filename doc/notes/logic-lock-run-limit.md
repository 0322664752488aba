# Lock run limit

Lock needs a 64-cycle window with no run of one value of late longer than a limit. Design review R28 set the limit at 32 cycles. It was raised to 48 for a time and is now 32 again.

## Whole-code steps and the limit of 48

In the logic bench with the budget tables and whole-code DAC steps, 4 of 240 channel placements over one band step (N = 18 and 19, DAC gain 80 and 100% of the tables, and the pump at 55%) settled to within 1 ps but never declared lock with a limit of 32, so the watchdog would have ended them in cal_fail on a reachable channel.

With whole codes the longest run in a settled loop is set by the DAC's code boundaries, not by the loop's bandwidth. When the wanted frequency lies just above a code, the word sits on the lower code with a small frequency error, and the phase lead gathered during a short visit to the upper code bleeds off slowly. The accumulator then descends at 1/32 code a cycle until it reaches the next boundary down, where the larger error turns the sign. A run therefore lasts up to one code of fine steps (32 cycles) plus the loop's lag. Over the 240 placements the longest runs in lock were 35 cycles at most, and up to 37 with the ring's relative gain lowered to 60% of the tables. The limit went to 48 cycles (logic bench, run main-logic-1).

## Back to 32

The DAC word now carries the accumulator's fraction through a first-order sigma-delta, so a settled loop no longer waits on a code boundary, and it showed runs of 2 to 7 cycles with the measured tables of tt, ss and ff. The fine step is also the floor of the gears until lock (logic-control.md), so lock is always judged at the fine step with the fraction dithered in. With a limit of 32 every placement of the bench locks within 2 µs, at DAC gains of 80, 100 and 120% and with the pump at 76% (logic bench, run h-logic-1).

| Placements | Worst lock, limit 32 (h-logic-1) |
|---|---|
| DAC gain 80% | 1851 ns |
| DAC gain 100% | 1635 ns |
| DAC gain 120% | 1783 ns |
| DAC gain 100%, pump 76% | 1891 ns |

A limit of 48 leaves a hole that 32 closes. A channel that slips one cycle every 64 to 96 reference cycles gives runs of 32 to 48 cycles between slips, and a window that falls between two slips counts exactly 64 feedback edges, so 48 could declare it locked. The loop model does not produce such a slow slip. With band 7 forced at N = 20 and the channel 2 to 13% above the band's top, the proportional path holds the loop at word 0 with no slip, and from 14% on it slips every 3.4 to 4.9 reference cycles (a scan in a scratch copy of the logic bench, run h-logic-slip-scan). No case of the bench therefore tells 32 from 48, and the limit stays at the review's 32, which has no such hole. The margin to the 2 µs lock limit is 109 ns in the worst placement set.

Fixed: the lock detector accepts a one-sign run of up to 32 cycles in the lock window.
