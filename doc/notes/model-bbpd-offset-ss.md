# No lock within 10 ps at ss

At ss the model bench (run by signoff sim) found that none of the 80 runs (N = 16 to 20, 16 start phases each) came within 10 ps of the reference by 5 µs, so lock_time_us printed the 5 µs cap. Every channel did lock in the logic's sense. At N = 18 the feedback edge settled 21.0 ps late and stayed there.

The bench's BBPD decks put the decision's flip at 20.9 ps of fb after ref at the pins (bbpd_offset = −20.9 ps in the ss table). In lock the integral path parks the loop where the BBPD's decisions balance, which is that skew, and the proportional path cannot pull against the accumulator. The error therefore equals the BBPD's offset. This is the offset that the bbpd bench reports at ss (see bbpd-aperture-offset.md), now seen at the loop.

With the same ss table and bbpd_offset set to 0, the worst lock time over the same 80 runs was 0.84 µs. The fix belongs to the BBPD, whose internal delay of ref must track the StrongARM's resolution delay over the corners.

The cause is fixed in the BBPD, whose bench now reads +1.76 ps at ss, but the model bench has not been run with it, so the ss lock time stays open in signoff/pending as iliq:spec:lock_time.
