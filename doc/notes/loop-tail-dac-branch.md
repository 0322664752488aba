# Closed loop on a quieter tail and a filtered DAC (attempt not kept)

An attempt made on a helper branch (s3-bias), which was never merged and whose netlists the repository does
not hold, had the tail at five times its branch current with a degenerated base mirror, and the DAC
with saturated nmos_sram switches, a split drive and a filtered reference gate. On their own benches they meet
tail_noise (-154.48, -155.39 and -152.88 dB/Hz), idac_dither_mean_error (0.021, 0.083 and 0.069 LSB) and every
ring row at tt, ss and ff (runs s3-bias-tailnoise-*, s3-bias-idac-*-3, s3-bias-ring-*-1). The loop bench was
run on the merge of that attempt with the release of the time (runs s3-final-loop-tt-1, -ss-1, -ff-1), and on
the same merge with the logic mend of logic-stale-late (runs s3-logic-loop-tt-1, -ss-1). The attempt stayed
out of the IP, because the loop did not hold on it, and its circuits must be made again from this note and
the design review's findings R52 and R55.

## What the runs showed

The preset moved to band 4 word 920 at tt, band 7 word 850 at ss and band 3 word 520 at ff, against 840, 761
and 358 on this release's tail. At ss the three refine windows (words 530 to 626) all lay below the target, and
the fourth window at the word picked from them (843, 4.99715 GHz) is what put the preset within 7 words of it.

At ff the closed loop stopped on "timestep too small" at 97.06 ns, seven comparisons after the second close,
at a rising reference edge.

At tt and ss the loop did not hold. The errors after the second close were, in ps:

| Run | Errors after the second close | vprop less vrest at the close, at the last comparison (mV) |
| --- | --- | --- |
| s3-final-loop-tt-1 | -15.8 -6.3 1.0 5.1 6.7 7.6 7.8 10.4 13.2 16.1 18.7 21.1 23.1 25.1 26.6 28.1 29.8 30.8 31.8 32.7 | -0.33, +0.69 |
| s3-final-loop-ss-1 | -20.9 -13.9 -7.1 -1.2 3.3 6.5 8.7 10.6 13.4 16.4 19.7 22.9 26.0 29.0 31.9 34.6 37.5 40.2 42.7 45.0 | -0.85, +0.94 |

After the boost ended (six and seven comparisons), the error grew by 2 to 3 ps a cycle, a ring some 500 to
750 ppm away from the frequency the preset read, while the fine step walked the word back and vprop took
about 1 mV above vrest. The runs were stopped there, so no lock figure exists for the branch. The runs with
the logic mend followed the same errors to 0.4 ps.

## Likely cause, not yet traced

The loop's decks restore the bias block's state and start under uic, which knocks the restored diodes by
about 20 mV at the first step. On the attempt both filter bypasses stay closed through the preset and closed
loop, so the tail's and the DAC's gates follow their diodes back. In a scratch copy of the preset deck the
tail's diode still sat 2.2 mV high at 20 ns at tt. A recovery that is still running between the preset's
windows (45 to 55 ns) and the closed loop (69 to 160 ns) moves the ring by that much. The next step is to
read the tail's gate, its diode and vring through the closed-loop deck, and to restore the tail's and DAC's
nodes with the bias block's, as this release's tail is.

Status: open (pending rows iliq:spec:tail_noise, iliq:spec:idac_dither_mean_error, idac-reference-filter,
tail-startup).
