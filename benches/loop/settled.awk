# the tail's filtered gate and vmid at their settled values in a state file of .ic lines: the gate at its
# diode, vmid at its tap. Both filters take microseconds, far past any bias settle, and the start-up bypass
# can open while the bias still moves, so the settle leaves them off by tens of mV (prefix= names the
# hierarchy, xdut. in the loop decks and empty in the model's tables)
function node(line,    n) {
    n = line
    sub(/^\.ic v\(/, "", n)
    sub(/\)=.*$/, "", n)
    return n
}
function value(line,    v) {
    v = line
    sub(/^[^=]*=/, "", v)
    return v
}
{ lines[NR] = $0; voltage[node($0)] = value($0) }
END {
    diode = prefix "ibias_tail"; gate = prefix "xtail.gate"
    tap = prefix "xtail.vtap"; mid = prefix "xtail.vmid"
    if (!(diode in voltage) || !(gate in voltage) || !(tap in voltage) || !(mid in voltage)) {
        print "settled.awk: no tail gate, diode, vmid or tap in the state" > "/dev/stderr"
        exit 1
    }
    printf "tail gate %.2f mV from its diode and vmid %.2f mV from its tap at the end of the settle, both set settled\n",
        (voltage[gate] - voltage[diode]) * 1e3, (voltage[mid] - voltage[tap]) * 1e3 > "/dev/stderr"
    for (i = 1; i <= NR; i++) {
        n = node(lines[i])
        if (n == gate) printf ".ic v(%s)=%s\n", gate, voltage[diode]
        else if (n == mid) printf ".ic v(%s)=%s\n", mid, voltage[tap]
        else print lines[i]
    }
}
