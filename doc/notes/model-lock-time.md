# Lock time

Lock time is set by the bias wait and the band search (about 0.3 µs), the climb in the coarse gear with cp_boost high, and the gear descent. cp_boost is dropped, and the range rules may move the band, once the step falls below one code. The last halvings down to the fine and tracking steps then run on the plain pump. The model bench gives a worst lock time of 0.7 to 1.2 µs over N = 16 to 20 and 16 start phases at the three corners.

## What was seen

The model bench found worst lock times of 2.1 to 3.6 µs at tt and 2.7 to 3.2 µs at ff against the 2 µs limit, and 1.0 to 1.2 µs at ss (runs base-tt, base-ss and base-ff, the tree of a06eb4e). At tt every channel missed, N = 17 the worst.

A trace of N = 16 at tt (model alone on the base-tt tables, with the dither and 3.5 kΩ) shows the cause common to all channels. The gears reach the fine step at about 0.7 µs with the phase error near zero and the word at 245, cp_boost drops, and the phase error then grows to -53 ps while the word creeps at 1/32 code a cycle to 235, which it reaches near 2 µs. Under boost the word had settled about ten codes high. The boosted pump's current with both sides on is -34 µA at tt and +90 µA at ff in the measured tables (vprop at vrest), against +4 and +10 µA plain, so in lock, where both sides are on for the PFD's reset time of 36 to 59 ps each cycle, the boosted pump moves vprop by 1 to 3 mV. That is worth about ten codes of DAC at a relative gain of 1.3 per volt. At ss the boosted mismatch is only +4 µA, which is why ss locked in time.

N = 17 at tt lies just above the bottom of band 4, so its word closes within the 48-code margin of the range rule. The rule acted only once the fine step was reached, so the band moved down late, and the new close in band 3 went through the same slow descent (design review R22).

## Fix

cp_boost is dropped once the step falls below one code instead of at the fine step, so the last halvings and the word's final few codes are settled with the plain pump. The range rules for a word near either end of the band act at the same point. The dithered DAC and the tracking step (model-bandwidth.md) do not change the lock time by themselves.

Worst lock time by N = 16 to 20, model alone on the tables of base-tt with r scaled to the resistor tried:

| Logic and R | Worst lock time (µs) |
|---|---|
| as base, 4.5 kΩ | 2.14, 3.58, 2.30, 2.18, 2.28 |
| dither, tracking step 1/512 code, 3.5 kΩ | 1.94, 3.02, 2.03, 1.86, 2.03 |
| as above, cp_boost dropped below one code | 0.81, 1.54, 0.85, 0.73, 0.85 |
| as above, range rules below one code | 0.81, 1.11, 0.85, 0.74, 0.86 |

## Attempts on the model bench

Each attempt is `signoff sim signoff/iliq.toml model` at the corner, named by its run. The figure is the worst lock time over 16 start phases for N = 16, 17, 18, 19 and 20.

| Attempt | Change | Run | tt (µs) | ss (µs) | ff (µs) |
|---|---|---|---|---|---|
| 0 | none (a06eb4e) | base-tt, base-ss, base-ff | 2.14, 3.58, 2.30, 2.18, 2.28 | 0.97, 1.02, 1.10, 1.01, 1.24 | 3.17, 2.95, 2.72, 2.90, 2.68 |
| 1 | boost and range rules below one code, with the changes of model-bandwidth.md (ed1e2fb) | a1-tt, a1-ss | 0.83, 1.12, 0.88, 0.75, 0.87 | 0.44, 0.54, 0.56, 0.43, 0.68 | not run |
| 2 | as 1 with loss of lock after 256 cycles (c3f4317) | a2-tt, a2-ss, a2-ff | 0.83, 1.12, 0.88, 0.75, 0.87 | 0.44, 0.54, 0.56, 0.43, 0.68 | stopped in the PFD deck |
| 3 | as 2 with the PFD deck at 1.5 ps (62722e2) | a3-tt, a3-ss, a3-ff | 0.83, 1.14, 0.88, 0.75, 0.87 | 0.44, 0.54, 0.56, 0.43, 0.68 | 1.16, 0.92, 0.83, 0.94, 0.81 |

Attempt 2 stopped at ff on a timestep failure in the bench's PFD deck (model-ff-timestep.md), and attempt 3 is the same design with that deck mended. Scaling the pump's currents from 70 to 125% in the tables of a2-tt and a2-ss moved the worst lock time to at most 1.15 µs at tt and 1.06 µs at ss (model alone).

The pump's boosted mismatch remains, and the loop no longer depends on it for lock time. It still sets the static phase error while cp_boost is high, for example in the first cycles of a close from a stored word.

Status: fixed
