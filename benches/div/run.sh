. benches/common.sh
setup_run
cp "$root/spice/div.sp" .

level=$(echo "$SIGNOFF_VDD" | awk '{print $1 / 2}')

# one deck at input frequency $1 (GHz), dividers at ratio 0 and 4 side by side
deck() {
    ghz=$1
    name=div_$(echo "$ghz" | tr . p)
    period=$(awk -v f="$ghz" 'BEGIN {printf "%.6g", 1e-9 / f}')
    release=$(awk -v t="$period" 'BEGIN {printf "%.6g", 2.3 * t}')
    stop=$(awk -v t="$period" 'BEGIN {printf "%.6g", 44 * t}')
    # 3 ps at most: at ff a 4 ps step across the swallow edges sends newton off, and every retry
    # from there fails down to a 5e-24 s step
    step=$(awk -v t="$period" 'BEGIN {s = t / 50; if (s > 3e-12) s = 3e-12; printf "%.6g", s}')
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".param period=$period release=$release tstop=$stop tstep=$step"
    } > setup.sp
    cp setup.sp "$name.setup.sp"
    cp "$root/benches/div/ratios.sp" "$name.sp"
    rm -f div.txt
    run_spice "$name.sp"
    mv div.txt "$name.txt"
    grep -i 'cpu time\|total analysis' "$name.log" | tail -1 >&2
}

# figures of one divider in the last deck
edges() {
    awk -v clk="v(clk$1)" -v fb="v(fb$1)" -v rst="v(rst)" -v sup="i(vsup$1)" \
        -v level="$level" -v vdd="$SIGNOFF_VDD" -f "$root/benches/div/edges.awk" "$name.txt" || exit 1
}

# both ratios must count right from the first edge on, and a divider without a second fb edge fails
counts() {
    name=div_$(echo "$1" | tr . p)
    ( deck "$1" ) || { echo "$1 GHz: run stopped, counted as a miss" >&2; return 1; }
    a=$(edges 0 2>/dev/null | awk '$1 == "ratio" || $1 == "first" {printf "%s ", $2}')
    b=$(edges 4 2>/dev/null | awk '$1 == "ratio" || $1 == "first" {printf "%s ", $2}')
    echo "$1 GHz: ratio 0 counts and first edge ${a:-none}, ratio 4 ${b:-none}" >&2
    [ "$a" = "16 16 " ] && [ "$b" = "20 20 " ]
}

# nominal 5 ghz
deck 5
edges 0 > r0.txt
edges 4 > r4.txt
awk '$1 == "ratio" {print "div_ratio_r0 = " $2}' r0.txt
awk '$1 == "ratio" {print "div_ratio_r4 = " $2}' r4.txt
awk '$1 == "first" {print "first_edge_cycles_r0 = " $2}' r0.txt
awk '$1 == "first" {print "first_edge_cycles_r4 = " $2}
     $1 == "delay_ps" {print "fb_delay_ps = " $2}
     $1 == "power_uw" {print "div_power_uw = " $2}' r4.txt

# fmax from 8.5 ghz down, else 5 ghz if the nominal run counted right
# the 12 ghz point is left out to keep a corner near five cpu minutes
fmax=$(cat r0.txt r4.txt | awk '$1 == "ratio" || $1 == "first" {n += ($2 == 16 || $2 == 20)} END {print (n == 4 ? 5 : 0)}')
for ghz in 8.5 7; do
    if counts "$ghz"; then fmax=$ghz; break; fi
done
echo "fmax_ghz = $fmax"

# fmin upward from 2.5 ghz
# below 2.5 ghz the runs stop on a timestep error at the clock node soon after rst falls
fmin=
for ghz in 2.5 3.5; do
    if counts "$ghz"; then fmin=$ghz; break; fi
done
[ -n "$fmin" ] || { echo "no passing frequency up to 3.5 GHz" >&2; exit 1; }
echo "fmin_ghz = $fmin"
