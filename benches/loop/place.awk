# reference shift that puts the second close's first comparison at error ps, from the run up to a point
# inside the second close's hold (place.txt: time, ref, fb, divclk, div_rst, then the band and dac code
# lines). Both closes come the same way (restart, vprop parked for a cycle, the preset applied, the divider
# released two reference edges on), so the ring runs the same course from the preset to each release.
# The first close gives c = e + q, where e is its first error and q the release's phase after the last
# divider clock edge it counted. The second release, moved with the whole train by the shift, reads
# e = c - q, and its q comes from the first close's edges laid from the second preset.
# prints: shift (s), second release after the shift (s), first close's error (ps), error aimed at (ps),
# margin to the divider's edge (ps), ring period before the first release (ps)
function cross(col, t) {
    return prev_t + (level - last[col]) / ($col - last[col]) * (t - prev_t)
}
BEGIN { npair = 0; nstate = 0 }
NR == 1 { next }
NR > 2 {
    if (last[2] < level && $2 >= level) ref[nref++] = cross(2, $1)
    if (last[3] < level && $3 >= level) fb[nfb++] = cross(3, $1)
    if (last[4] < level && $4 >= level) clk[nclk++] = cross(4, $1)
    if (last[5] >= level && $5 < level) fall[nfall++] = cross(5, $1)
    code = ""
    for (c = 6; c <= NF; c++) code = code ($c > level)
    if (code != code_now) { code_now = code; pair[npair] = code; since[npair++] = $1 }
}
{ prev_t = $1; for (c = 2; c <= NF; c++) last[c] = $c }

# first edge of list a (n long) after t, as an index, or -1
function after(a, n, t,    i) {
    for (i = 0; i < n && a[i] <= t; i++) ;
    return i < n ? i : -1
}
function before(a, n, t,    i) {
    for (i = n - 1; i >= 0 && a[i] > t; i--) ;
    return i
}
function fail(message) {
    print "place.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

END {
    if (failed) exit 1
    # the code lines' settled states (held for 0.2 ns at least), the last being the preset
    for (i = 0; i < npair; i++)
        if ((i + 1 < npair ? since[i + 1] : prev_t) - since[i] >= 0.2e-9 && since[i] > 2e-9) {
            state[nstate] = pair[i]; at[nstate++] = since[i]
        }
    if (nstate < 1) fail("no settled code")
    preset = state[nstate - 1]
    entry = -1
    for (i = 0; i < nstate; i++) if (state[i] == preset) { entry = at[i]; break }
    entry2 = at[nstate - 1]
    if (!(entry < entry2)) fail("the code lines did not take the preset twice")
    f = after(fall, nfall, entry)
    if (f < 0) fail("no release after the preset")
    release = fall[f]
    for (i = nstate - 1; i >= 0 && at[i] > release; i--) ;
    if (i < 0 || state[i] != preset) fail("the code lines at the first release differ from those at the stop")
    k = after(fb, nfb, release)
    if (k < 0) fail("no feedback edge after the first release")
    first = fb[k]
    if (!(entry2 > first)) fail("the preset was not applied again after the first close")
    if (nref < 3) fail("too few reference edges")

    # the first close: its error against the nearest reference edge, and the divider clock edges it counted
    refperiod = (ref[nref - 1] - ref[0]) / (nref - 1)
    j = before(ref, nref, first)
    best = first - ref[j]
    if (j < 0 || j + 1 >= nref) fail("no reference edges around the first close's feedback edge")
    if (ref[j + 1] - first < best) best = first - ref[j + 1]
    r = after(clk, nclk, release)
    if (r < 11) fail("too few divider clock edges before the first release")
    counted = 0
    for (i = r; i < nclk && clk[i] <= first; i++) counted++
    missed = counted - n
    if (missed != 0 && missed != 1)
        fail(sprintf("first feedback edge %d divider clock edges after the release, not %d", counted, n))
    period = (clk[r - 1] - clk[r - 11]) / 10
    c = release - clk[r - 1] - missed * period + best

    # the second release lies as many reference periods after its preset as the first did
    release2 = release + (before(ref, nref, entry2) - before(ref, nref, entry)) * refperiod
    a1 = after(clk, nclk, entry)
    a2 = after(clk, nclk, entry2)
    if (a1 < 0 || a2 < 0) fail("no divider clock edge after a preset")
    span = release2 - clk[a2]
    for (i = a1; i + 1 < nclk && clk[i + 1] - clk[a1] <= span; i++) ;
    if (i + 1 >= nclk || clk[i + 1] > first) fail("the first close's edges do not reach past its release")
    q0 = span - (clk[i] - clk[a1])

    q = c - error * 1e-12
    guard = 0.2 * period
    if (q < guard) q = guard
    if (q > period - guard) q = period - guard
    shift = q - q0
    margin = q < period - q ? q : period - q
    printf "%.6e %.6e %.2f %.2f %.1f %.3f\n", shift, release2 + shift, best * 1e12, (c - q) * 1e12, margin * 1e12, period * 1e12
}
