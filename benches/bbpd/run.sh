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
}

# decisions of one deck by the measurement tool, which takes the phases as a comma list
decide() {
    "$meas" "$@" --ref refp --fb fbp --late late --level "$level"
}

commas() {
    echo "$*" | tr ' ' ','
}

figure() {
    awk -v name="$1" '$1 == name {print $3; found = 1} END {exit !found}' "$2"
}

# sweep, signs alternating so that late toggles on every point
sweep="-1800 1800 -1200 1200 -600 600 -100 100 -20 20 -5 5"
sweep_options="--supply i(vsup) --vdd $SIGNOFF_VDD --phases $(commas $sweep)"

# the first pass measures the fb to ref skew at the pins, the second runs with it removed
deck skew $sweep
decide bbpd-sweep $sweep_options skew.txt > skew.out || exit 1
skew=$(figure skew_ps skew.out | awk '{printf "%.3f", $1}')
echo "source skew correction $skew ps" >&2
deck sweep $sweep
decide bbpd-sweep $sweep_options sweep.txt > sweep.out || exit 1
# the log must not carry name = value lines, which signoff would read as figures
awk '{print "sweep", $1, $3}' sweep.out >&2

awk '$1 ~ /^late_/ || $1 == "wrong_signs" {print}
     $1 == "clk_to_late_ps" {printf "%s = %.2f\n", $1, $3}
     $1 == "bbpd_power_uw" {printf "%s = %.3f\n", $1, $3}' sweep.out

# decision threshold: four runs of nine probes across the bracket, each probe after a preset cycle
threshold() {
    preset=$1; tag=$2
    low=-100
    high=100
    for run in 1 2 3 4; do
        probes=$(awk -v a="$low" -v b="$high" -v p="$preset" 'BEGIN {for (i = 0; i <= 8; i++) printf "%s %.4f ", p, a + (b - a) * i / 8}')
        deck "$tag$run" $probes
        decide bbpd-flip --preset "$preset" --phases "$(commas $probes)" "$tag$run.txt" > "$tag$run.out" || exit 1
        low=$(figure flip_low_ps "$tag$run.out")
        high=$(figure flip_high_ps "$tag$run.out")
    done
    figure flip_ps "$tag$run.out"
}

# the loop dithers between both thresholds, so the offset is their mean
early=$(threshold -1800 early) || exit 1
late=$(threshold 1800 late) || exit 1
echo "threshold after early $early ps, after late $late ps" >&2
"$meas" bbpd-offset --after-early "$early" --after-late "$late" > offset.out || exit 1
awk '{printf "%s = %.2f\n", $1, $3}' offset.out
