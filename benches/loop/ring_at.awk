# with windows.awk: the ring's frequency at word, between the windows that bracket it
END {
    if (n < 2) exit 1
    sort_windows()
    i = 1
    while (i < n - 1 && w[i + 1] < word) i++
    printf "%.9g\n", f[i] + (word - w[i]) * (f[i + 1] - f[i]) / (w[i + 1] - w[i])
}
