# the placement at the close's first feedback edge, from place.txt (time, closed, refsrc, ref, fb, divclk)
# written at that edge. The reference's delay from the start of its source edge to the pfd is read at the
# last 25 ps edge before the switch to 5 ps edges at 16 ns and at the release's 5 ps edge. The placed 5 ps
# edge reaches the pfd error ps after the feedback edge, and the 25 ps train that follows it keeps the
# pfd's edge times.
# prints: the 25 ps train's pulse delay (s), natural first error (ps), the reference's delay with 25 ps and
# with 5 ps edges (ps), slack of the placed edge after the stop (ps), ring period over the ten divider
# clock periods before the release (ps), release time (s), placed source rise (s)
function cross(col, t) {
    return prev_t + (level - last[col]) / ($col - last[col]) * (t - prev_t)
}
function fail(message) {
    print "place.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}
NR == 1 { next }
NR > 2 {
    if (release == "" && last[2] < 0.5 && $2 >= 0.5) release = $1
    if (last[4] < level && $4 >= level) ref[nref++] = cross(4, $1)
    if (release != "" && fb == "" && last[5] < level && $5 >= level) fb = cross(5, $1)
    if (last[6] < level && $6 >= level) clk[nclk++] = cross(6, $1)
}
{ prev_t = $1; for (c = 2; c <= NF; c++) last[c] = $c }

END {
    if (failed) exit 1
    if (release == "") fail("the close never opened the pump")
    if (fb == "") fail("no feedback edge after the release")
    now = prev_t
    edge = int((release - 1e-9) / 4e-9)
    pause = 1e-9 + 4e-9 * edge + 3e-9
    if (fb <= pause) fail("the first feedback edge came before the reference was delayed")

    for (i = nref - 1; i >= 0 && ref[i] > 16e-9; i--) ;
    if (i < 0) fail("no reference edge before 16 ns")
    slow = ref[i] - (1e-9 + 4e-9 * int((ref[i] - 1e-9) / 4e-9))
    for (i = nref - 1; i >= 0 && ref[i] > fb; i--) ;
    if (i < 0) fail("no reference edge before the first feedback edge")
    if (ref[i] > pause) fail(sprintf("the reference rose at %.4f ns, before the first feedback edge", ref[i] * 1e9))
    source = 1.01e-9 + 4e-9 * edge
    fast = ref[i] - source
    if (slow < 0 || slow > 0.2e-9 || fast < 0 || fast > 0.2e-9)
        fail(sprintf("reference delays of %.1f and %.1f ps from the source", slow * 1e12, fast * 1e12))

    rise = fb - error * 1e-12 - fast
    if (rise <= now) fail(sprintf("the reference would have to rise %.1f ps before the stop at the first feedback edge", (now - rise) * 1e12))
    shift = rise - (source + 4e-9)
    if (shift < -0.9e-9 || shift > 0.9e-9) fail(sprintf("a shift of %.1f ps", shift * 1e12))

    for (r = 0; r < nclk && clk[r] <= release; r++) ;
    if (r < 11) fail("too few divider clock edges before the release")
    period = (clk[r - 1] - clk[r - 11]) / 10
    printf "%.6e %.2f %.2f %.2f %.2f %.3f %.6e %.6e\n", 1.01e-9 + shift + fast - slow, (fb - source - 4e-9 - fast) * 1e12,
        slow * 1e12, fast * 1e12, (rise - now) * 1e12, period * 1e12, release, rise
}
