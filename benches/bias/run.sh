#!/bin/sh
. benches/common.sh
setup_run

{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
} > setup.sp
cp "$root/benches/bias/bias.sp" .

rm -f figures.txt tail.txt
run_spice bias.sp
for name in ibias_tail_ua ibias_cp_ua ibias_dac_ua tail_max tail_min vrest_v vlow_v supply supply_v res_scale \
    rest_before rest_up rest_down rest_up_max rest_up_min rest_down_max rest_down_min step_up step_down; do
    grep -q "^$name = [-+0-9.eE]*\$" figures.txt || { echo "measure $name missing" >&2; exit 1; }
done
[ -s tail.txt ] || { echo "no tail waveform" >&2; exit 1; }

awk '
    { value[$1] = $3 }
    END {
        printf "ibias_tail_ua = %.4f\n", value["ibias_tail_ua"] * 1e6
        printf "ibias_cp_ua = %.4f\n", value["ibias_cp_ua"] * 1e6
        printf "ibias_cp_scaled_ua = %.4f\n", value["ibias_cp_ua"] * value["res_scale"] * 1e6
        printf "ibias_dac_ua = %.4f\n", value["ibias_dac_ua"] * 1e6
        printf "ripple_ppm = %.1f\n", (value["tail_max"] - value["tail_min"]) / value["ibias_tail_ua"] * 1e6
        printf "vrest_v = %.4f\n", value["vrest_v"]
        printf "vlow_v = %.4f\n", value["vlow_v"]
        printf "vrest_mv = %.3f\n", value["vrest_v"] * 1e3
        printf "vlow_mv = %.3f\n", value["vlow_v"] * 1e3
        printf "bias_power_uw = %.2f\n", value["supply"] * value["supply_v"] * 1e6
    }' figures.txt

# last excursion of the tail current outside 1% of its final mean
final=$(awk '$1 == "ibias_tail_ua" { print $3 * 1e6 }' figures.txt)
awk -v final="$final" '
    NR > 1 && ($2 > final * 1.01 || $2 < final * 0.99) { last = $1 }
    END {
        if (last == "" || last > 300e-9) exit 1
        printf "settle_ns = %.1f\n", last * 1e9
    }' tail.txt || { echo "tail current did not settle before the averaging window" >&2; exit 1; }

# vrest's source impedance from the step, at dc and at the worst point of 40 ns after each edge
# the step is read back as applied, and the worst is a share of the proportional node's r
awk '
    function abs(x) { return x < 0 ? -x : x }
    function worst(a, b) { return a > b ? a : b }
    { value[$1] = $3 }
    END {
        up = value["step_up"]; down = value["step_down"]
        # the step is taken as pushing into vrest whatever sign i() reads, and the dc response
        # must confirm the direction
        if (up * down >= 0 || abs(up) < 1e-6 || abs(down) < 1e-6) exit 1
        up = abs(up); down = -abs(down)
        before = value["rest_before"]; after_up = value["rest_up"]
        dc_up = (after_up - before) / up
        dc_down = (value["rest_down"] - after_up) / (down - up)
        fast_up = worst(abs(value["rest_up_max"] - before), abs(value["rest_up_min"] - before)) / abs(up)
        fast_down = worst(abs(value["rest_down_max"] - after_up), abs(value["rest_down_min"] - after_up)) / abs(down - up)
        if (dc_up <= 0 || dc_down <= 0) exit 1
        r = 3.3e3 * value["res_scale"]
        all = worst(worst(dc_up, dc_down), worst(fast_up, fast_down))
        printf "vrest_step_ua = %.2f\n", up * 1e6
        printf "vrest_step_back_ua = %.2f\n", down * 1e6
        printf "vrest_dc_ohm = %.1f\n", worst(dc_up, dc_down)
        printf "vrest_worst_ohm = %.1f\n", worst(fast_up, fast_down)
        printf "vrest_impedance_ohm = %.1f\n", all
        printf "vrest_impedance_share = %.4f\n", all / r
    }' figures.txt || { echo "vrest step not applied or impedance not positive" >&2; exit 1; }
