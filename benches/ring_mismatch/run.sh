. benches/common.sh
setup_run

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
seeds="1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16"
sigma_mv=25
target_ghz=5.0
full=1023
# the tail settles with a time constant near 0.35 ns from the operating point, then ten cycles at 5 ghz
from=1.2
stop=3.2
step=2p
settle=130
cpu_total=0
retries=0

cp "$root/benches/ring_mismatch/bias.sp" "$root/benches/ring_mismatch/ring.sp" .
{
    awk '/^\.subckt (tail|bandcap|obuf) /, /^\.ends/' "$SIGNOFF_NETLIST"
    cat "$root/spice/ring.sp"
} > drawn_cells.sp

# run_spice leaves the deck's times in .cpu_deck, also when it ran in a subshell
spend() {
    cpu=$(awk 'FNR == 2 {
            split($1, user, /[ms]/); split($2, kernel, /[ms]/)
            printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
        }' .cpu_deck)
    cpu_total=$((cpu_total + ${cpu:-0}))
}

# cells with every device of ring, tail and buffers drawn for one seed, seed 0 with no shift
cells() {
    sigma=$sigma_mv
    [ "$1" -eq 0 ] && sigma=0
    awk -v seed="$1" -v sigma="$sigma" -v copies="bandcap:1 ring:1 tail:1 obuf:8" \
        -f "$root/benches/ring_mismatch/mismatch.awk" drawn_cells.sp > cells.sp || exit 1
    devices=$(cat devices.txt)
}

# bias block settle, as on the ring bench, for the tail and dac currents and vrest
{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param tstop=${settle}n tfrom=$((settle - 8))n"
} > setup.sp
run_spice bias.sp
spend
bias=$(grep '^bias ' bias.log) || { echo "no bias figures in bias.log" >&2; exit 1; }
set -- $bias
itail=$2 idac=$3 vrest=$4
# the tail's and dac's settled nodes as the operating point's first guess; a guess and not an .ic, so
# that each seed's own diodes set its gates
awk -v keep="xtail. xidac. ibias_tail ibias_dac idac" -f "$root/benches/loop/state.awk" bias.raw |
    grep -v '#' | sed 's/^\.ic /.nodeset /' > state.sp || { echo "no settled state in bias.raw" >&2; exit 1; }
printf 'ibias_tail_ua = %.4f\nibias_dac_ua = %.4f\nvrest_v = %.4f\n' \
    "$(awk -v i="$itail" 'BEGIN { print i * 1e6 }')" "$(awk -v i="$idac" 'BEGIN { print i * 1e6 }')" "$vrest"

# the band capacitors switched out float at dc, so the operating point holds their plates at zero
off_caps() {
    awk -v band="$1" 'BEGIN {
        split("0 45 90 135 180 225 270 315", node, " ")
        for (k = 1; k <= 8; k++) for (bit = 7 - band; bit < 7; bit++) printf ".ic v(xring.xc%sb%d.top)=0\n", node[k], bit
    }'
}

# one run of the ring at band $1 and word $2 with the cells in place, its waveform in $3.txt
ring() {
    want_band=$1 want_word=$2 name=$3
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".param i_tail=$itail i_dac=$idac v_rest=$vrest"
        echo ".param tstep=$step tstop=${stop}n tfrom=${from}n"
        awk -v band="$want_band" -v word="$want_word" 'BEGIN {
            for (bit = 0; bit < 10; bit++) printf ".param bit%d=%d\n", bit, int(word / 2 ^ bit) % 2
            for (bit = 0; bit < 7; bit++) printf ".param sel%d=%d\n", bit, bit < 7 - band
        }'
        off_caps $want_band
    } > setup.sp
    # a drawn ring can defeat the gmin methods at one corner and source stepping at another, and the
    # warnings of a method that failed fail the run, so a failed run is repeated with source stepping alone
    for method in gmin source; do
        case $method in
            gmin) echo "* the default operating point" > options.sp ;;
            source) echo ".options gminsteps=0" > options.sp ;;
        esac
        rm -f ring.txt
        ( run_spice ring.sp )
        status=$?
        spend
        # gmin stepping has also ended on a solution with a buffer node near 1e17 V, which the run
        # then carries without an error
        if [ $status -eq 0 ] && ! awk -v top="$vdd" 'NR > 1 { for (k = 2; k <= NF; k++) if ($k > top + 0.2 || $k < -0.2) exit 1 }' ring.txt; then
            echo "$name: outputs outside the supply" >&2
            status=1
        fi
        [ $status -eq 0 ] && break
        cp ring.log "$name.$method.log"
        [ $method = gmin ] || { echo "$name: no operating point" >&2; exit 1; }
        retries=$((retries + 1))
        echo "$name: run again with source stepping alone" >&2
    done
    mv ring.txt "$name.txt"
    mv ring.log "$name.log"
    grep '^applied ' "$name.log" | awk -v band="$want_band" -v word="$want_word" -v name="$name" '
        { found = 1; if ($2 + 0 != band || $3 + 0 != word) { print name ": ran at band " $2 " word " $3 > "/dev/stderr"; exit 1 } }
        END { if (!found) { print "nothing applied in " name ".log" > "/dev/stderr"; exit 1 } }' || exit 1
}

frequency() {
    "$meas" freq --column ck0 --level "$half" --from "${from}e-9" "$1.txt" | awk '$1 == "freq_ghz" { print $3 }'
}

# the probes and the nominal ring start from p0 and p180 held for the operating point
echo ".ic v(p0)=0 v(p180)={vdd/2}" > hold.sp

# band and word for the target on the nominal ring: band 4 at mid word, the band a 10% step a band
# implies, then its two ends, moving one band at a time while the target lies outside
cells 0
ring 4 512 probe_b4
f=$(frequency probe_b4)
[ -n "$f" ] || { echo "no frequency at band 4" >&2; exit 1; }
band=$(awk -v f="$f" -v t=$target_ghz 'BEGIN {
    b = 4 + log(t / f) / log(1.1); b = int(b + (b < 0 ? -0.5 : 0.5))
    print (b < 0 ? 0 : b > 7 ? 7 : b)
}')
tries=0
while :; do
    tries=$((tries + 1))
    [ $tries -le 4 ] || { echo "no band reaches $target_ghz GHz" >&2; exit 1; }
    ring $band 0 "probe_b${band}_w0"
    low=$(frequency "probe_b${band}_w0")
    ring $band $full "probe_b${band}_w$full"
    high=$(frequency "probe_b${band}_w$full")
    [ -n "$low" ] && [ -n "$high" ] || { echo "no frequency in band $band" >&2; exit 1; }
    echo "band $band: $low to $high GHz" >&2
    move=$(awk -v a="$low" -v b="$high" -v t=$target_ghz 'BEGIN { print (t < a) ? -1 : (t > b) ? 1 : 0 }')
    [ "$move" -eq 0 ] && break
    next_band=$((band + move))
    { [ $next_band -lt 0 ] || [ $next_band -gt 7 ]; } && { echo "$target_ghz GHz lies outside the bands" >&2; exit 1; }
    band=$next_band
done
word=$(awk -v a="$low" -v b="$high" -v t=$target_ghz -v full=$full 'BEGIN { printf "%d", full * (t - a) / (b - a) + 0.5 }')

# nominal ring at that point, then every seed
ring $band $word nominal
quadrature() {
    "$meas" quadrature --columns ck0,ck90,ck180,ck270 --level "$half" \
        --low "$(awk -v v="$vdd" 'BEGIN { print 0.3 * v }')" --high "$(awk -v v="$vdd" 'BEGIN { print 0.7 * v }')" \
        --min-freq 2e9 --from "${from}e-9" "$1.txt" | awk '$1 == "quadrature_deg" { print $3 }'
}
f=$(frequency nominal)
q=$(quadrature nominal)
[ -n "$f" ] && [ -n "$q" ] || { echo "nominal ring: no frequency or quadrature" >&2; exit 1; }
printf 'band = %d\nword = %d\nnominal_freq_ghz = %.4f\nnominal_quadrature_deg = %.4f\n' $band $word "$f" "$q"

# each seed's operating point holds all eight nodes where the nominal ring's started, which opens the
# ring's loop, so that it converges for any draw; the nodes are let go at the first step
grep '^start ' nominal.log | awk '{
    split("0 45 90 135 180 225 270 315", node, " ")
    for (k = 1; k <= 8; k++) printf ".ic v(p%s)=%s\n", node[k], $(k + 1)
}' > hold.sp
[ "$(grep -c '^\.ic v(p[0-9]*)=[-+0-9.eE]*$' hold.sp)" -eq 8 ] || { echo "no starting state in nominal.log" >&2; exit 1; }

for seed in $seeds; do
    cells $seed
    ring $band $word seed$seed
    q=$(quadrature seed$seed)
    f=$(frequency seed$seed)
    [ -n "$q" ] && [ -n "$f" ] || { echo "seed $seed: no quadrature or frequency" >&2; exit 1; }
    printf 'quadrature_deg_seed%d = %.4f\nfreq_ghz_seed%d = %.4f\n' $seed "$q" $seed "$f"
done > seeds.txt
cat seeds.txt
awk -v seeds="$(echo $seeds | wc -w)" -v sigma=$sigma_mv -v devices="$devices" '
    $1 ~ /^quadrature_deg_seed/ { count++; if ($3 > worst) worst = $3 }
    END {
        if (count != seeds) { print "seeds missing" > "/dev/stderr"; exit 1 }
        printf "mismatch_sigma_mv_one_fin = %d\nmismatch_seeds = %d\nmismatch_draws_a_seed = %d\n", sigma, count, devices
        printf "quadrature_deg = %.4f\n", worst
    }' seeds.txt || exit 1
echo "source_stepping_reruns = $retries"
echo "ring_mismatch_cpu_s = $cpu_total"
