#!/bin/sh
out=${OUT:-build/reset}
mkdir -p "$out" || exit 1

iverilog -g2012 -o "$out/tb_reset.vvp" tb/reset/tb_reset.sv rtl/*.sv > "$out/build.log" 2>&1 || {
    cat "$out/build.log" >&2; exit 1
}
vvp -n "$out/tb_reset.vvp" > "$out/sim.log" 2>&1 || {
    cat "$out/sim.log" >&2; exit 1
}

grep -v '^unknown_outputs = ' "$out/sim.log" >&2
line=$(grep '^unknown_outputs = [0-9]*$' "$out/sim.log") || {
    echo "no result in $out/sim.log" >&2; exit 1
}
echo "$line"
