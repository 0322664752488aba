# Jitter-transfer bandwidth and peaking above their limits

The model bench measured a jitter-transfer bandwidth far above the specification's 8 MHz, and peaking above its 2 dB, at every corner it ran. The plan expects 4.5 MHz with damping near 1.

| corner | run | bandwidth at N = 16 | bandwidth at N = 20 | peaking |
| --- | --- | --- | --- | --- |
| tt | model bench by signoff sim | 19.7 MHz | 9.5 MHz | 5.0 dB |
| ff | model bench by signoff sim | 12.5 MHz | 11.6 MHz | 2.2 dB |
| ss | model bench by signoff sim | 13.2 MHz | 12.8 MHz | 4.8 dB |

Two causes add up. The same tables run with the integral path frozen (integral-hold entered after lock, otherwise the same sweep) gave the proportional path's bandwidth alone, with no peaking at any corner: 8.7 and 8.4 MHz at tt (N = 16 and 20), 7.7 and 6.9 MHz at ff, and 5.6 and 4.6 MHz at ss. At tt that is already above the limit, because the ring's trim gain is 1.17 to 1.36 per volt rather than the 1.0 of the plan and the pump's up current at vrest is 30 µA rather than 25 µA.

The integral path then more than doubles the bandwidth at ss and adds the peaking everywhere. In lock the accumulator moves by 1/32 code a cycle, but the DAC takes only the top 10 bits, so the ring sees whole-code steps of about 0.02% in frequency, which move the phase by about 0.8 ps a reference cycle. Against 2 ps of modulation that is not small, so the bang-bang path follows the modulation up to several MHz. Its response depends on where the word sits between two codes, which is why N = 16 and N = 20 trade places between runs at the same corner. With the budget tables the loop gave 5.0 MHz with the integral path frozen and 10.4 to 13.3 MHz with it running, so the effect does not depend on the measured tables.

Not fixed. Bringing the bandwidth into range needs both a lower proportional gain (Icp·R·Kp) and an integral path whose smallest step reaches the ring as a fraction of a code, for example by dithering the DAC's lowest bit from the accumulator's lower bits, or a DAC with a finer LSB. Both are changes of the pump, the ring's trim, the logic or the DAC.

Open, listed in signoff/pending as iliq:spec:bandwidth_high and iliq:spec:peaking.
