# reference delay that puts the first comparison at error ps, from a first run at delay 0 (first.txt:
# time, ref, fb, divclk, div_rst). Delaying the reference moves the release with it but the ring's edges
# stay, so the first error falls by the delay until the release passes a divider clock edge, where it
# steps up by a ring period: e = c - q, where q is the release's phase after the last divclk edge.
# prints: delay (s), release in the delayed run (s), first error at delay 0 (ps), error reached (ps), margin to the step (ps)
function rise(col, t,    f) {
    f = (level - last[col]) / ($col - last[col])
    return prev_t + f * (t - prev_t)
}
NR == 1 { next }
NR > 2 {
    if (last[2] < level && $2 >= level) ref[nref++] = rise(2, $1)
    if (last[3] < level && $3 >= level && release > 0) fb[nfb++] = rise(3, $1)
    if (last[4] < level && $4 >= level) clk[nclk++] = rise(4, $1)
    if (last[5] >= level && $5 < level) { release = rise(5, $1); nfb = 0; releaseclk = nclk }
}
{ prev_t = $1; for (c = 2; c <= 5; c++) last[c] = $c }
END {
    if (release == 0 || nfb == 0 || nref < 2 || releaseclk < 11) exit 1
    # the train is periodic, so the reference edge after the stop is known from those before it
    refperiod = (ref[nref - 1] - ref[0]) / (nref - 1)
    k = int((fb[0] - ref[nref - 1]) / refperiod + 0.5)
    best = fb[0] - ref[nref - 1] - k * refperiod
    period = (clk[releaseclk - 1] - clk[releaseclk - 11]) / 10
    # a release a few ps before a divclk edge misses that edge, and the count starts at the next one:
    # the first feedback edge then lies n + 1 edges after the release, and the release counts as after it
    counted = 0
    for (i = releaseclk; i < nclk && clk[i] <= fb[0]; i++) counted++
    missed = counted - n
    if (missed != 0 && missed != 1) {
        printf "place.awk: first feedback edge %d divider clock edges after the release, not %d\n", counted, n > "/dev/stderr"
        exit 1
    }
    q0 = release - clk[releaseclk - 1] - missed * period
    c = q0 + best
    q = c - error * 1e-12
    guard = 0.2 * period
    if (q < guard) q = guard
    if (q > period - guard) q = period - guard
    delay = q - q0
    margin = q < period - q ? q : period - q
    printf "%.6e %.6e %.2f %.2f %.1f\n", delay, release + delay, best * 1e12, (c - q) * 1e12, margin * 1e12
}
