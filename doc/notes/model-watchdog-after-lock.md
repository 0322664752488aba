# Watchdog held off after a recalibration from lock

The unreachable_override case of tb/logic/run.sh fails with the logic as written: after a band override from lock the loop tracks in band 0 for 12 µs and never raises cal_fail. In iliq_seq the recalibration clears lock_seen, but lock is still high at the next clock edge, so `lock_seen_n = lock_seen || lock` sets it again and the watchdog never counts.

Taking lock into lock_seen only while tracking (`lock_seen || (lock && state == S_TRACK)`) fixes it. With that one line changed in a copy of rtl/ under /tmp, all 12 cases of the bench passed.
