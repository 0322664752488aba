# Coarse step spent during pull-in

The step halves at every change of sign of late. In a behavioural loop model (type-1 proportional path clamped at ±10%, 250 MHz reference, 4.0 GHz target in band 3) the phase transient after the close changed the sign of late four times in the first 20 cycles. The step fell from 8 codes to 1/4 code while the word was still near 8, and the word then took about 1,460 cycles to reach 366, close to the 2,000-cycle watchdog. In other runs the step reached the fine step with the word below 48, so the near-edge rule moved the band down although the loop needed a higher word, and the watchdog then raised cal_fail. The same happens when the loop slips cycles, because late then alternates at the beat frequency.

This is not fixed in the logic, which follows the specified rule. Two fixes are possible, and both change the specification. The sign changes can be ignored for the first 16 to 32 cycles after a close (or while cp_boost pulls in), or a sign change can be counted only after late has held one sign for several cycles. The range rules should also wait until the word has settled before moving a band.
