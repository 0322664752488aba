# last point of an ascii rawfile as .ic lines for the nodes that start with one of the prefixes in keep
/^No\. Variables:/ { count = $3 }
/^Variables:/ { names = 1; next }
/^Values:/ { names = 0; values = 1; k = 0; next }
names && NF >= 3 { name[$1] = $2; kind[$1] = $3; next }
values {
    if (NF == 2) { k = 0; value[k++] = $2 } else if (NF == 1) { value[k++] = $1 }
}
END {
    if (count == 0 || k != count) { print "state.awk: no complete point" > "/dev/stderr"; exit 1 }
    split(keep, prefixes, " ")
    for (i = 1; i < count; i++) {
        if (kind[i] != "voltage") continue
        node = name[i]
        sub(/^v\(/, "", node); sub(/\)$/, "", node)
        for (p in prefixes)
            if (index(node, prefixes[p]) == 1) {
                printf ".ic v(%s)=%.9g\n", node, value[i]
                break
            }
    }
}
