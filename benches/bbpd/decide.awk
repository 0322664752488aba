NR == 1 {
    for (i = 1; i <= NF; i++) col[$i] = i
    if (!("v(refp)" in col) || !("v(fbp)" in col) || !("v(late)" in col) || !("i(vsup)" in col)) {
        print "decide.awk: missing column" > "/dev/stderr"; exit 2
    }
    n = split(phases, nominal, " ")
    next
}

{
    t = $1; r = $(col["v(refp)"]); f = $(col["v(fbp)"]); l = $(col["v(late)"]); s = $(col["i(vsup)"])
    if (NR > 2) {
        if (pr < level && r >= level) refedge[++nref] = cross(pr, r)
        if (pf < level && f >= level) fbedge[++nfb] = cross(pf, f)
        if ((pl - level) * (l - level) < 0) lateedge[++nlate] = cross(pl, l)
        charge += (t - pt) * (s + ps) / 2
        time[++nt] = t; value[nt] = l
    }
    pt = t; pr = r; pf = f; pl = l; ps = s
}

function cross(a, b) { return pt + (t - pt) * (level - a) / (b - a) }

function late_at(when,   i) {
    for (i = 1; i <= nt; i++) if (time[i] >= when) return value[i] > level
    return -1
}

END {
    if (nfb != n) { printf "decide.awk: %d fb edges for %d points\n", nfb, n > "/dev/stderr"; exit 1 }

    # one line a point: nominal phase, phase at the pins, decision, clock to late
    for (k = 1; k <= n; k++) {
        near = 0
        for (i = 1; i <= nref; i++)
            if (!near || (refedge[i] - fbedge[k]) ^ 2 < (near - fbedge[k]) ^ 2) near = refedge[i]
        delay = -1
        for (i = 1; i <= nlate; i++)
            if (lateedge[i] > fbedge[k] && lateedge[i] < fbedge[k] + 1e-9) { delay = (lateedge[i] - fbedge[k]) * 1e12; break }
        # read late once fb is low again and just before the next fb edge, so the sr latch must hold it
        when = k < n ? fbedge[k + 1] - 50e-12 : fbedge[k] + 1.5e-9
        printf "point %s %.3f %d %.2f\n", nominal[k], (fbedge[k] - near) * 1e12, late_at(when), delay
    }
    printf "power_uw %.3f\n", vdd * charge / (t - time[1]) * 1e6
}
