# One-sign loss of lock in integral-hold

With the 64-cycle one-sign rule applied in integral-hold, the integral_hold case of the logic bench lost lock about 64 cycles after the hold was entered, with no drift at all. The frozen word differs from the wanted frequency by up to one DAC code (0.016% with the budget tables), and the proportional path holds that as a static phase error of about 6 ps. A noiseless BBPD then gives one value of late for as long as the hold lasts.

This is fixed by judging loss of lock in integral-hold on the feedback count only. A drift in hold that the proportional path holds keeps lock with a static phase error (40 ps for a 0.1% step, case hold_drift_small). A drift that it cannot hold slips cycles, loses lock on the count, and with the word still frozen lock is not declared again, so the watchdog ends the hold in cal_fail (case hold_drift).

Fixed: in integral-hold the lock detector judges loss of lock on the feedback count only.
