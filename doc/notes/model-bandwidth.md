# Jitter-transfer bandwidth and peaking above their limits

At tt the model bench measured a jitter-transfer bandwidth of 15.8 MHz at N = 16 and 19.4 MHz at N = 20, with 4.9 dB of peaking at N = 20, against the specification's 2.5 to 8 MHz and 2 dB (model bench, tt, tables from that run's decks). The plan expects 4.5 MHz with damping near 1.

Two causes add up. The proportional path alone is already near 8.5 MHz. Running the same tables with the integral path frozen (integral-hold entered after lock, otherwise the same sweep) gave 8.6 MHz at N = 16 and 8.4 MHz at N = 20, with no peaking. The ring's trim gain in that run is 1.17 to 1.35 per volt rather than the 1.0 of the plan, and the pump's up current at vrest is 30 µA rather than 25 µA.

The integral path then roughly doubles the bandwidth and adds the peaking. In lock the accumulator moves by 1/32 code a cycle, but the DAC takes only the top 10 bits, so the ring sees whole-code steps of about 0.02% in frequency, which move the phase by about 0.8 ps a reference cycle. Against 2 ps of modulation that is not small, so the bang-bang path follows the modulation up to several MHz. With the budget tables the loop gave 5.0 MHz with the integral path frozen and 10.4 to 13.3 MHz with it running, so the effect does not depend on the measured tables.

Not fixed. Bringing the bandwidth into range needs both a lower proportional gain (Icp·R·Kp) and an integral path whose smallest step reaches the ring as a fraction of a code, for example by dithering the DAC's lowest bit from the accumulator's lower bits, or a DAC with a finer LSB. The second is a change of the logic or the DAC.
