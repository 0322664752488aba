# with windows.awk: the dac word for target (GHz), between the two windows that bracket the target, or past
# the nearest two where none do
END {
    if (n < 2) exit 1
    sort_windows()
    pick = 0
    for (i = 1; i < n; i++)
        if ((f[i] - target) * (f[i + 1] - target) <= 0) { pick = i; break }
    if (!pick) pick = (target < f[1]) == (f[1] < f[n]) ? 1 : n - 1
    if (f[pick + 1] == f[pick]) exit 1
    x = w[pick] + (target - f[pick]) * (w[pick + 1] - w[pick]) / (f[pick + 1] - f[pick])
    if (x < 0 || x > 1023) { print "word " x " outside the dac" > "/dev/stderr"; exit 1 }
    printf "%d\n", x + 0.5
}
