NR == 1 {
    for (i = 1; i <= NF; i++) col[$i] = i
    if (!(clk in col) || !(fb in col) || !(rst in col) || !(sup in col)) {
        print "edges.awk: missing column" > "/dev/stderr"; exit 2
    }
    next
}

{
    t = $1; c = $(col[clk]); f = $(col[fb]); r = $(col[rst]); s = $(col[sup])
    if (NR > 2) {
        if (pc < level && c >= level) clock[++nclock] = pt + (t - pt) * (level - pc) / (c - pc)
        if (pf < level && f >= level) edge[++nedge] = pt + (t - pt) * (level - pf) / (f - pf)
        if (pr >= level && r < level && !release) release = pt + (t - pt) * (level - pr) / (r - pr)
        if (!release && f >= level) early = 1
        time[NR] = t; charge[NR] = charge[NR - 1] + (t - pt) * (s + ps) / 2
    }
    pt = t; pc = c; pf = f; pr = r; ps = s
    time[NR] = t; if (NR == 2) charge[NR] = 0
}

function count(from, to,   i, n) {
    n = 0
    for (i = 1; i <= nclock; i++) if (clock[i] > from && clock[i] <= to) n++
    return n
}

function charge_at(t,   i) {
    for (i = 3; i <= NR; i++) if (time[i] >= t)
        return charge[i - 1] + (charge[i] - charge[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1])
    return charge[NR]
}

END {
    if (nedge < 2 || !release) { print "edges.awk: fewer than two fb edges" > "/dev/stderr"; exit 1 }
    if (early) { print "edges.awk: fb high while rst is high" > "/dev/stderr"; exit 1 }

    # every full cycle must count the same
    ratio = count(edge[1], edge[2])
    for (i = 2; i < nedge; i++) if (count(edge[i], edge[i + 1]) != ratio) ratio = -1

    # launch delay from the last clk edge before each fb edge
    sum = 0
    for (i = 1; i <= nedge; i++) {
        last = 0
        for (j = 1; j <= nclock; j++) if (clock[j] < edge[i]) last = clock[j]
        sum += edge[i] - last
    }

    printf "ratio %d\nfirst %d\ndelay_ps %.2f\n", ratio, count(release, edge[1]), sum / nedge * 1e12
    printf "power_uw %.2f\n", vdd * (charge_at(edge[nedge]) - charge_at(edge[1])) / (edge[nedge] - edge[1]) * 1e6
}
