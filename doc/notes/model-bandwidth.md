# Jitter-transfer bandwidth and peaking

The jitter transfer is set by the proportional path, whose crossover is Icp·R·Kp·fref/2π with Kp the ring's relative gain per volt of vprop. The integral path only has to place a zero well below it. The proportional resistor is 3.3 kΩ (spice/propnode.sp), and in lock the accumulator moves by a tracking step of 1/512 code a cycle with its fraction dithered into the DAC word (logic-control.md). The model bench then gives 3.6 to 5.9 MHz with at most 1.4 dB of peaking over the three corners.

## What was seen

The model bench measured 11.0 to 16.9 MHz and 2.3 to 5.2 dB of peaking against the limits of 8 MHz and 2 dB (runs base-tt, base-ss and base-ff below, the tree of a06eb4e). Two causes added up.

The proportional path alone was already too fast at tt. With the integral path frozen (integral-hold after lock, otherwise the same sweep) the model gave 7.8 MHz at N = 16 on the tables of base-tt, 5.5 and 4.4 MHz at N = 16 and 20 on base-ss, and 7.4 and 7.1 MHz on base-ff, with no peaking. The ring's relative gain at tt is 1.2 to 1.4 per volt rather than the budget's 1.0, and the pump's up current at vrest is 30 µA rather than 25 µA.

The integral path then raised the bandwidth and made the peaking. The DAC took only the accumulator's top 10 bits, so the ring saw whole-code steps of about 0.8 ps of phase a reference cycle, and even the fine step of 1/32 code lets a bang-bang path slew its frequency fast enough to follow 2 ps of modulation up to about 4 MHz. Its gain in a noise-free loop is set by that slew and not by a linear zero, so it acts inside the proportional bandwidth and peaks.

## Fix

| Change | Where | Reason |
|---|---|---|
| R from 4.5 to 3.3 kΩ | spice/propnode.sp, the model's budget r | proportional bandwidth near 4.5 MHz at tt, the boosted hold lag stays under 0.25 of a period at every corner |
| fraction dither | rtl/iliq_accum.sv | the ring sees steps far below one code instead of whole codes |
| accumulator of 20 bits, tracking step of 1/512 code past the fine step | rtl/iliq_accum.sv, gain register bits 11:8 | the bang-bang path stays well under the proportional path in lock |
| one-sign loss of lock after 256 cycles instead of 64 | rtl/iliq_lock.sv | a weak integral path leaves runs of half a modulation period, which set lol and regeared the loop |

The boosted hold was checked on the measured tables. Closing from word 0 with the target one band step up, the lag under cp_boost comes to at most 0.18, 0.23 and 0.24 of a period at tt, ss and ff with the new R (arithmetic on base-tt, base-ss and base-ff, boosted up current at the needed vprop).

The model alone was first run on the tables of the base runs, with r scaled to the resistor tried and the logic built from a scratch copy of rtl/. Bandwidth and peaking at N = 16 and 20:

| Logic and R | tt | ss |
|---|---|---|
| as base, 4.5 kΩ | 14.8, 15.3 MHz, 2.3 dB | 14.6, 11.0 MHz, 5.2 dB |
| dither only, 4.5 kΩ | 10.3, 9.8 MHz, 3.6 dB | |
| dither, fine step 1/64 code, 4.5 kΩ | 9.7, 9.0 MHz, 2.6 dB | |
| dither only, 3.5 kΩ | 8.8, 8.4 MHz, 4.2 dB | |
| dither, tracking step 1/256 code, 3.5 kΩ | 6.5, 6.0 MHz, 1.4 dB | 4.8, 4.0 MHz, 1.9 dB |
| dither, tracking step 1/512 code, 3.5 kΩ | 6.3, 5.9 MHz, 0.9 dB | 4.5, 3.7 MHz, 1.3 dB |
| as above with the loss-of-lock run at 64 cycles | 6.2, 5.9 MHz, 4.6 dB, lock lost in the sweep | sweep stopped after a loss of lock |

The rows with a tracking step also drop cp_boost below one code (model-lock-time.md), and the ss column scales R by the corner's 1.2. A lower R alone makes the peaking worse, because the bang-bang path keeps its strength while the proportional path weakens. A tracking step of 1/1024 code gave 0.4 dB at tt with 4.5 kΩ but lost lock under modulation with 3.5 kΩ. Doubling the step again after a run of 8 to 32 cycles of one sign, tried in place of the longer loss-of-lock rule, gave 1 to 12 dB of peaking depending on the run chosen.

## Attempts on the model bench

Each attempt is `signoff sim signoff/iliq.toml model` at the corner, named by its run. Bandwidth is given at N = 16 and 20, peaking as the larger of the two.

| Attempt | Change | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | none (a06eb4e) | base-tt, base-ss, base-ff | 14.8, 15.3 MHz, 2.29 dB | 14.6, 11.0 MHz, 5.16 dB | 16.4, 16.9 MHz, 4.84 dB |
| 1 | R of 3.3 kΩ, dither, tracking step, boost below one code, loss of lock after 128 cycles (ed1e2fb) | a1-tt, a1-ss | 5.85, 5.58 MHz, 0.95 dB | 4.36, 3.56 MHz, 1.38 dB | not run |
| 2 | as 1 with loss of lock after 256 cycles (c3f4317) | a2-tt, a2-ss, a2-ff | 5.85, 5.58 MHz, 0.95 dB | 4.36, 3.56 MHz, 1.38 dB | stopped in the PFD deck |
| 3 | as 2 with the PFD deck at 1.5 ps (62722e2) | a3-tt, a3-ss, a3-ff | 5.86, 5.57 MHz, 0.97 dB | 4.48, 3.56 MHz, 1.42 dB | 5.23, 5.14 MHz, 1.10 dB |

Attempt 1 was not run at ff because the model alone showed runs of one sign up to 115 cycles under 2 ps of modulation near 1 MHz at ss (N = 20), too close to its 128-cycle rule, and attempt 2 replaced it. Attempt 2 stopped at ff on a timestep failure in the bench's PFD deck (model-ff-timestep.md), and attempt 3 is the same design with that deck mended.

With the pump's currents scaled in the tables of a2-tt and a2-ss, the model alone stays within the rows from 70 to 125% of the measured pump: 3.9 to 7.4 MHz with at most 1.3 dB at tt, and 2.6 to 5.3 MHz with at most 1.9 dB at ss, the lowest at 70% and N = 20.

Status: fixed
