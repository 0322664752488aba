. benches/common.sh
setup_run

level=$(echo "$SIGNOFF_VDD" | awk '{print $1 / 2}')
skew=0

# one deck with one fb edge a ref cycle, at the pin phases (ps) in $2 onwards
deck() {
    name=$1; shift
    phases="$*"
    edges=$(echo "$phases" | awk -v skew="$skew" '{
        for (k = 1; k <= NF; k++) {
            start = 3e-9 + (k - 1) * 4e-9 + ($k + skew) * 1e-12
            printf " %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0", start, start + 25e-12, start + 425e-12, start + 450e-12
        }
    }')
    stop=$(echo "$phases" | awk '{printf "%.6g", 3e-9 + NF * 4e-9}')
    cat > "$name.sp" <<DECK
bbpd bench
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include kit.sp
.param wire_scale=1
vdd vdd 0 {vdd}
.options method=trap xmu=0.45

* 250 mhz ref through the refbuf, which also drives the pfd (1 ff estimate)
vref refsrc 0 pulse(0 {vdd} 3n 25p 25p {2n-25p} 4n)
rref refsrc refin 100
xrefbuf refin refp vdd 0 refbuf
cref refp 0 1f

* fb, one 400 ps pulse a cycle at the swept phase
vfb fbsrc 0 pwl(0 0$edges)
rfb fbsrc fbp 100

* bbpd on its own supply, late into the logic's kit inverter
vsup vdd vddb 0
xbbpd fbp refp late vddb 0 bbpd
xlate 0 vdd late lateb INVx1_ASAP7_75t_R

.control
tran 1p $stop 0 2p
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(refp) v(fbp) v(late) i(vsup)
.endc
.end
DECK
    run_spice "$name.sp"
    awk -v phases="$phases" -v level="$level" -v vdd="$SIGNOFF_VDD" \
        -f "$root/benches/bbpd/decide.awk" "$name.txt" > "$name.out" || exit 1
}

# sweep, signs alternating so that late toggles on every point
sweep="-1800 1800 -1200 1200 -600 600 -100 100 -20 20 -5 5"

# the first pass measures the fb to ref skew at the pins, the second runs with it removed
deck skew $sweep
skew=$(awk '$1 == "point" {sum += $2 - $3; n++} END {printf "%.3f", sum / n}' skew.out)
echo "source skew correction $skew ps" >&2
deck sweep $sweep
cat sweep.out >&2

awk '$1 == "point" {
    name = ($2 < 0 ? "m" : "p") ($2 < 0 ? -$2 : $2)
    print "late_" name "ps = " $4
}' sweep.out

awk '$1 == "point" && ($2 > 5 || $2 < -5) && $4 != ($2 > 0) {wrong++}
     END {print "wrong_signs = " wrong + 0}' sweep.out
awk '$1 == "point" && NR > 1 && $4 != last {
        if ($5 < 0) {print "no late edge at " $2 " ps" > "/dev/stderr"; bad = 1}
        sum += $5; n++
     }
     $1 == "point" {last = $4}
     END {if (bad || !n) exit 1; printf "clk_to_late_ps = %.2f\n", sum / n}' sweep.out || exit 1
awk '$1 == "power_uw" {print "bbpd_power_uw = " $2}' sweep.out

# decision threshold: four runs of nine probes across the bracket, each probe after a preset cycle
threshold() {
    preset=$1; tag=$2
    low=-100
    high=100
    for run in 1 2 3 4; do
        probes=$(awk -v a="$low" -v b="$high" -v p="$preset" 'BEGIN {for (i = 0; i <= 8; i++) printf "%s %.4f ", p, a + (b - a) * i / 8}')
        deck "$tag$run" $probes
        bracket=$(awk -v p="$preset" '$1 == "point" && $2 != p {
            if ($4 == 0) low = $2
            else if (high == "") high = $2
        } END {if (low == "" || high == "" || low > high) exit 1; print low, high}' "$tag$run.out") || {
            echo "decision does not flip once inside $low to $high ps" >&2; cat "$tag$run.out" >&2; exit 1; }
        set -- $bracket
        low=$1; high=$2
    done
    awk -v a="$low" -v b="$high" 'BEGIN {printf "%.3f", (a + b) / 2}'
}

# the loop dithers between both thresholds, so the offset is their mean
early=$(threshold -1800 early) || exit 1
late=$(threshold 1800 late) || exit 1
echo "threshold after early $early ps, after late $late ps" >&2
awk -v a="$early" -v b="$late" 'BEGIN {
    printf "offset_ps = %.2f\n", (a + b) / 2
    printf "hysteresis_ps = %.2f\n", a - b
}'
