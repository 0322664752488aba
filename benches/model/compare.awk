# one line a probe: nominal skew, skew at the pins (ps), ref time (ns), bbpd decision, up and dn widths (ps),
# and the charge into the held vprop (fC) when the file has i(vhold)
NR == 1 {
    for (i = 1; i <= NF; i++) col[$i] = i
    split("v(ref) v(fb) v(up) v(dn) v(late)", need, " ")
    for (i in need) if (!(need[i] in col)) { print "compare.awk: no column " need[i] > "/dev/stderr"; exit 2 }
    count = split(probes, nominal, " ")
    held = "i(vhold)" in col
    next
}

{
    t = $1
    r = $(col["v(ref)"]); f = $(col["v(fb)"]); u = $(col["v(up)"]); d = $(col["v(dn)"]); l = $(col["v(late)"])
    if (NR > 2) {
        if (pr < level && r >= level) ref[++nref] = cross(pr, r)
        if (pf < level && f >= level) fb[++nfb] = cross(pf, f)
        if (pu < level && u >= level) uprise[++nup] = cross(pu, u)
        if (pu >= level && u < level) upfall[nup] = cross(pu, u)
        if (pd < level && d >= level) dnrise[++ndn] = cross(pd, d)
        if (pd >= level && d < level) dnfall[ndn] = cross(pd, d)
        time[++nt] = t; late[nt] = l
        if (held) pump[nt] = $(col["i(vhold)"])
    }
    pt = t; pr = r; pf = f; pu = u; pd = d
}

function cross(a, b) { return pt + (t - pt) * (level - a) / (b - a) }

function late_at(when,   i) {
    for (i = 1; i <= nt; i++) if (time[i] >= when) return late[i] > level
    return -1
}

# trapezoids, which also cancel trap's alternation on the source current
function charge(from, to,   i, sum) {
    for (i = 2; i <= nt; i++)
        if (time[i] > from && time[i - 1] < to) sum += (pump[i] + pump[i - 1]) / 2 * (time[i] - time[i - 1])
    return sum * 1e15
}

# width of the pulse that rises within 150 ps of the compared edges, 0 when there is none
function width(rise, fall, n, from, to,   i) {
    for (i = 1; i <= n; i++)
        if (rise[i] >= from - 150e-12 && rise[i] <= to + 150e-12 && (i in fall)) return (fall[i] - rise[i]) * 1e12
    return 0
}

END {
    # a lead-in edge, then a preset and a probe each
    if (nfb != 2 * count + 1) { printf "compare.awk: %d fb edges for %d probes\n", nfb, count > "/dev/stderr"; exit 1 }
    for (k = 1; k <= count; k++) {
        edge = fb[2 * k + 1]
        near = 0
        for (i = 1; i <= nref; i++)
            if (!near || (ref[i] - edge) ^ 2 < (near - edge) ^ 2) near = ref[i]
        first = near < edge ? near : edge
        last = near < edge ? edge : near
        # the latch must hold the decision until just before the next fb edge
        when = k < count ? fb[2 * k + 2] - 50e-12 : edge + 1.5e-9
        printf "probe %s %.3f %.4f %d %.2f %.2f", nominal[k], (edge - near) * 1e12, near * 1e9, late_at(when),
            width(uprise, upfall, nup, first, last), width(dnrise, dnfall, ndn, first, last)
        # the comparisons lie 4 ns apart
        if (held) printf " %.5f", charge(near - 2e-9, near + 2e-9)
        printf "\n"
    }
}
