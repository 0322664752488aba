# the in-lock window in loop.txt: 8 whole reference cycles from the first rising reference edge after both
# the hold (comparison hold) and the pump's last return from boost, with cp_boost_n high throughout.
# Comparison k is taken with the k-th reference edge after from, which is checked against the feedback
# edges. prints "ready T0 T1 first_comparison boost_end_comparison locked", "wait" while the run has not
# reached the window's end, or "none" when the window would end after comparison cap
function cross(col, t) {
    return prev_t + (level - last[col]) / ($col - last[col]) * (t - prev_t)
}
NR == 1 {
    for (k = 1; k <= NF; k++) column[$k] = k
    if (!("v(xdut.ref)" in column) || !("v(xdut.fb)" in column) || !("v(cp_boost_n)" in column) || !("v(lock)" in column)) {
        print "window.awk: loop.txt lacks the ref, fb, cp_boost_n or lock column" > "/dev/stderr"
        missing = 1
        exit 1
    }
    r = column["v(xdut.ref)"]; f = column["v(xdut.fb)"]; b = column["v(cp_boost_n)"]; l = column["v(lock)"]
    next
}
NR > 2 && $1 > from {
    if (last[r] < level && $r >= level) ref[++nref] = cross(r, $1)
    if (last[f] < level && $f >= level) { fb[++nfb] = cross(f, $1); boosted[nfb] = ($b < level) }
    if (last[b] < level && $b >= level) back = cross(b, $1)
}
$1 > from { time[++rows] = $1; boost[rows] = $b; lock[rows] = $l }
{ prev_t = $1; for (c = 2; c <= NF; c++) last[c] = $c }

END {
    if (missing) exit 1
    if (back == "") back = from
    for (ended = 0; ended < nfb && boosted[ended + 1]; ended++) ;
    first = (hold > ended ? hold : ended) + 1
    while (first <= nref && ref[first] <= back) first++
    if (first + 8 > cap || (boost[rows] < level && nref >= cap)) { print "none"; exit }
    if (boost[rows] < level || first + 8 > nref) { print "wait"; exit }

    for (k = 1; k <= first + 7 && k <= nfb; k++)
        if (fb[k] - ref[k] > 2e-9 || ref[k] - fb[k] > 2e-9) {
            printf "window.awk: feedback edge %d lies %.0f ps from reference edge %d\n", k, (fb[k] - ref[k]) * 1e12, k > "/dev/stderr"
            exit 1
        }
    start = ref[first]; end = ref[first + 8]
    locked = 0
    for (i = 1; i <= rows; i++)
        if (time[i] >= start && time[i] <= end) {
            if (boost[i] < level) { print "window.awk: cp_boost_n low inside the window" > "/dev/stderr"; exit 1 }
            if (lock[i] > level) locked = 1
        }
    printf "ready %.6e %.6e %d %d %d\n", start, end, first, ended, locked
}
