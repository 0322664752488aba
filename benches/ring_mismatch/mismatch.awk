# copies of subcircuits with a threshold shift drawn for every device (-v seed, -v sigma in mV for one
# fin, -v copies "name:count ..."), renamed name_m, or name_m0 and up when there are several. A device
# whose fin count is an expression takes its draw from a parameter of the copy, which every instance
# line of that copy sets, so each instance gets its own draw.

function uniform() { state = (state * 16807) % 2147483647; return state / 2147483647 }
function normal() { return sqrt(-2 * log(uniform())) * cos(6.283185307179586 * uniform()) }

function fins_of(line,    at, value) {
    at = index(line, " nfin=")
    if (!at) return ""
    value = substr(line, at + 6)
    if (value ~ /^\{/) return substr(value, 1, index(value, "}"))
    sub(/[ \t].*/, "", value)
    return value
}

function device_name(line) { return tolower(substr(line, 2, index(line, " ") - 2)) }

function drawn(cell, line,    at, fins, shift, expression, body, comment, field, n, j, target, extra, list, p) {
    if (line ~ /^[Nn]/) {
        fins = fins_of(line)
        if (fins ~ /^[0-9]+$/) shift = sprintf("%.6g", normal() * sigma * 1e-3 / sqrt(fins))
        else {
            expression = fins
            gsub(/[{}]/, "", expression)
            shift = "{d" device_name(line) "*1e-3/sqrt(" expression ")}"
        }
        devices++
        at = index(line, " nfin=") + 6 + length(fins)
        return substr(line, 1, at - 1) " delvtrand=" shift substr(line, at)
    }
    if (line !~ /^[Xx]/) return line

    # the subcircuit of an instance is its last field before any parameter or comment
    body = line; comment = ""
    if (index(body, "$")) { comment = " " substr(body, index(body, "$")); body = substr(body, 1, index(body, "$") - 1) }
    n = split(body, field, " ")
    for (j = n; j > 0 && field[j] ~ /=/; j--) ;
    target = field[j]
    if (!(target in wanted)) return line
    field[j] = target "_m"
    extra = ""
    n2 = split(params[target], list, " ")
    for (p = 1; p <= n2; p++) { extra = extra sprintf(" %s=%.6g", list[p], normal() * sigma); devices++ }
    body = field[1]
    for (p = 2; p <= n; p++) body = body " " field[p]
    return body extra comment
}

BEGIN {
    state = (seed * 7919 + 12345) % 2147483647
    count = split(copies, entry, " ")
    for (k = 1; k <= count; k++) { split(entry[k], part, ":"); wanted[part[1]] = part[2] }
}
/^\.subckt / { name = $2; head[name] = $0; lines[name] = 0; next }
/^\.ends/ { name = ""; next }
name != "" { lines[name]++; text[name, lines[name]] = $0 }

END {
    # parameters of the copies, for devices whose fin count is an expression
    for (cell in lines)
        for (j = 1; j <= lines[cell]; j++) {
            line = text[cell, j]
            if (line !~ /^[Nn]/) continue
            fins = fins_of(line)
            if (fins == "") { print "no nfin on: " line > "/dev/stderr"; exit 1 }
            if (fins !~ /^[0-9]+$/) params[cell] = params[cell] " d" device_name(line)
        }

    for (k = 1; k <= count; k++) {
        split(entry[k], part, ":")
        cell = part[1]
        if (!(cell in lines)) { print "no subcircuit " cell > "/dev/stderr"; exit 1 }
        for (copy = 0; copy < wanted[cell]; copy++) {
            first = head[cell]
            sub(/^\.subckt [^ ]+/, ".subckt " cell "_m" (wanted[cell] > 1 ? copy : ""), first)
            n = split(params[cell], list, " ")
            for (p = 1; p <= n; p++) first = first " " list[p] "=0"
            print first
            for (j = 1; j <= lines[cell]; j++) print drawn(cell, text[cell, j])
            print ".ends"
        }
    }
    printf "%d\n", devices > "devices.txt"
}
