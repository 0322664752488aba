#!/bin/sh
out=${OUT:-build/reset}
mkdir -p "$out" || exit 1

iverilog -g2012 -o "$out/tb_reset.vvp" tb/reset/tb_reset.sv rtl/*.sv > "$out/build.log" 2>&1 || {
    cat "$out/build.log" >&2; exit 1
}
vvp -n "$out/tb_reset.vvp" > "$out/sim.log" 2>&1 || {
    cat "$out/sim.log" >&2; exit 1
}

grep -v '^unknown_outputs = \|^cal_fail_reached = ' "$out/sim.log" >&2
unknown=$(grep '^unknown_outputs = [0-9]*$' "$out/sim.log") || {
    echo "no unknown_outputs in $out/sim.log" >&2; exit 1
}
reached=$(grep '^cal_fail_reached = [01]$' "$out/sim.log") || {
    echo "no cal_fail_reached in $out/sim.log" >&2; exit 1
}
echo "$unknown"
echo "$reached"

# no row judges cal_fail_reached, so the exit code carries it
[ "$reached" = "cal_fail_reached = 1" ]
