# last point of an ascii rawfile as .ic lines; from= and to= rename a node prefix, keep= limits the nodes
# to those that start with one of its space-separated prefixes
/^No\. Variables:/ { nvar = $3 }
/^Variables:/ { invar = 1; next }
/^Values:/ { invar = 0; inval = 1; k = 0; next }
invar && NF >= 3 { name[$1] = $2; kind[$1] = $3; next }
inval {
    if (NF == 2) { k = 0; value[k++] = $2 } else if (NF == 1) { value[k++] = $1 }
}
END {
    if (nvar == 0 || k != nvar) { print "state.awk: no complete point" > "/dev/stderr"; exit 1 }
    count = split(keep, prefixes, " ")
    for (i = 1; i < nvar; i++) {
        if (kind[i] != "voltage") continue
        node = name[i]
        sub(/^v\(/, "", node); sub(/\)$/, "", node)
        if (count > 0) {
            kept = 0
            for (p = 1; p <= count; p++)
                if (index(node, prefixes[p]) == 1) { kept = 1; break }
            if (!kept) continue
        }
        if (from != "" && index(node, from) == 1) node = to substr(node, length(from) + 1)
        printf ".ic v(%s)=%.9g\n", node, value[i]
    }
}
