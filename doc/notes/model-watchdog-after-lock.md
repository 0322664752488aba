# Watchdog held off after a recalibration from lock

The unreachable_override case of tb/logic/run.sh failed with the logic as it was then: after a band override from lock the loop tracks in band 0 for 12 µs and never raises cal_fail. In iliq_seq the recalibration clears lock_seen, but lock is still high at the next clock edge, so `lock_seen_n = lock_seen || lock` sets it again and the watchdog never counts.

The watchdog no longer uses lock_seen, and it also restarts from 0 at every entry to calibration and every mode change. After the override in that case it therefore counts from the loss of lock and raises cal_fail 2,000 cycles later.

Fixed: the watchdog is held at 0 while lock is high and counts from 0 after every loss of lock.
