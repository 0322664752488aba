# idac: dithered carry

In tracking, the sigma-delta sends whole codes, so an accumulator at 511.5 alternates 511 and 512 on every falling reference edge, each change a carry on ten code lines. The idac bench now holds each of two code pairs (504 and 520, then 511 and 512) for 12 ns, alternates the pair on every falling reference edge for 16 periods, and compares the mean current of those 64 ns with the mean of the two held codes, each read over the last reference period of its hold. The code lines are driven through kit inverters from sources with 25 ps edges, as the logic drives them in the IP, and the word on the lines is read back in each hold and in the first two toggled periods. The row idac_dither_mean_error takes the larger error of the two pairs in magnitude, at most 0.5 LSB.

## Result

The binary DAC misses the row at every corner.

| Corner | Run | 504 and 520 (LSB) | 511 and 512 (LSB) |
|---|---|---|---|
| tt | h-dac-tt-3 | -1.758 | -1.829 |
| ss | h-dac-ss-2 | -2.023 | -2.106 |
| ff | h-dac-ff-1 | -1.601 | -1.671 |

The static part of each period is right. At tt the toggled 511 and 512 settle at 53.062 and 53.162 µA, the held values to within 1 nA, and the static currents read 128 ns apart agree to 3e-5 LSB, so no drift of the bias enters. The error is made in the first 50 ps after each change, where the output current swings from about +64 µA to -14 µA as the code lines' edges couple through the switches into the output node. Over a rise and a fall of every line the coupled charge cancels, so what is left, about -0.75 fC at each change, is most likely the rectified response of the load's diode to the node's excursion. This was not separated by a deck of its own. After that the current overshoots by 2.5 to 3 µA and settles to within half an LSB in about 0.55 ns.

Note that the settling row of the static step (settle_ns, 0.55 ns at tt) does not see this error, since the spike's charge, not its length, sets the mean. In the IP the same charge reaches the tail's diode node, which the ring follows.

Status: open (pending iliq:spec:idac_dither_mean_error)
