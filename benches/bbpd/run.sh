. benches/common.sh
setup_run

level=$(echo "$SIGNOFF_VDD" | awk '{print $1 / 2}')
skew=0

# one deck of a kind (sweep.sp or flip.sp) with one fb pulse a ref cycle, at the pin phases (ps)
# in $3 onwards
# twelve digits keep the edges to 1e-21 s, finer than the last flip run's probe spacing
deck() {
    kind=$1 name=$2; shift 2
    pulses=$(grep -o '{rise[0-9]*}' "$root/benches/bbpd/$kind.sp" | sort -u | wc -l)
    [ $# -eq "$pulses" ] || { echo "$kind.sp takes $pulses phases, not $#" >&2; exit 1; }
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo "$*" | awk -v skew="$skew" '{
            for (k = 1; k <= NF; k++) {
                start = 3e-9 + (k - 1) * 4e-9 + ($k + skew) * 1e-12
                printf ".param rise%d=%.12g fall%d=%.12g\n", k, start, k, start + 425e-12
            }
        }'
    } > setup.sp
    cp setup.sp "$name.setup.sp"
    cp "$root/benches/bbpd/$kind.sp" "$name.sp"
    rm -f bbpd.txt
    run_spice "$name.sp"
    mv bbpd.txt "$name.txt"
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
deck sweep skew $sweep
decide bbpd-sweep $sweep_options skew.txt > skew.out || exit 1
skew=$(figure skew_ps skew.out | awk '{printf "%.3f", $1}')
echo "source skew correction $skew ps" >&2
deck sweep sweep $sweep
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
        deck flip "$tag$run" $probes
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
