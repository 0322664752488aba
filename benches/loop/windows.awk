# refine windows as lines band:word frequency, into w[1..n] and f[1..n]; a word read twice keeps its
# later window, and sort_windows() puts them in order of word
{ split($1, a, ":"); if (!(a[2] in at)) { n++; w[n] = a[2]; at[a[2]] = n } f[at[a[2]]] = $2 }

function sort_windows(    i, j, x) {
    for (i = 1; i <= n; i++)
        for (j = i + 1; j <= n; j++)
            if (w[j] < w[i]) { x = w[i]; w[i] = w[j]; w[j] = x; x = f[i]; f[i] = f[j]; f[j] = x }
}
