# shared by the loop benches: the deck's head, the logic around the transistor iliq and the bias settle

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
ratio=${LOOP_RATIO:-4}
n=$((16 + ratio))
target=$(awk -v n="$n" 'BEGIN { printf "%.9g", n * 0.25 }')
behav=${ILIQ_BEHAV:-}

rm -f iliq_cosim.so
[ -f "$root/build/cosim/iliq_cosim.so" ] && cp "$root/build/cosim/iliq_cosim.so" .
[ -f iliq_cosim.so ] || { echo "build/cosim/iliq_cosim.so is missing: run make" >&2; exit 1; }
[ -x "$meas" ] || { echo "$meas is missing: run make" >&2; exit 1; }

# blocks, with the behavioural stand-ins named in ILIQ_BEHAV (closing order only, never under signoff)
# oscillator=fitted swaps the ring and the divider for behavioural ones fitted at this corner
netlist() {
    if [ -z "$behav" ] && [ "${oscillator:-transistors}" = fitted ]; then
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/spice/behav/ring.sp"
        echo ".include $root/spice/behav/div.sp"
        echo ".include ring_fit.sp"
    elif [ -z "$behav" ]; then
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/spice/ring.sp"
        echo ".include $root/spice/div.sp"
    else
        for block in refbuf bias pfd cp propnode bbpd idac tail bandcap ring obuf tspc23 div; do
            case " $behav " in
                *" $block "*) echo ".include $root/spice/behav/$block.sp" ;;
                *) echo ".include $root/spice/$block.sp" ;;
            esac
        done
    fi
    echo ".include kit.sp"
    echo ".include $root/spice/iliq.sp"
}

deck_head() {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    netlist
    echo ".param wire_scale=1 loop_ratio=$ratio"
    # xspice bridges would cut trtol to 1 and the step to a third; their delays are explicit here
    # itl4: more newton iterations at a time point, where many logic lines switch at once
    echo ".options method=${method:-trap} klu xtrtol=7 itl4=50"
    echo "vdd vdd 0 {vdd}"
    echo "* under uic every node starts at zero: the supply starts at its value, so no capacitor to it kicks its node"
    echo ".ic v(vdd)={vdd}"
    if [ "${2:-pulse}" = pwl ]; then
        echo ".include reference.sp"
    else
        echo "vref refsrc 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)"
    fi
    # the reference's route from the pins: 100 ohm and 20 ff, which also keeps the input node from
    # a time constant of femtoseconds that stalls the time step
    echo "rref refsrc ref_in 100"
    echo "cref ref_in 0 20f"
}

# state table of the behavioural divider: half a division of warm-up after reset, then n states a division
awk -v n="$n" 'BEGIN {
    h = int(n / 2)
    for (s = 0; s < h; s++) for (i = 0; i < 2; i++) print s, "0s", i, "->", s + 1
    for (c = 0; c < n; c++) for (i = 0; i < 2; i++) print h + c, (c >= n - h ? "1s" : "0s"), i, "->", (c == n - 1 ? h : h + c + 1)
}' > div_state.txt

dut_ports="ref_in ck0 ck90 ck180 ck270 ref_l fb_l late_l band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 ratio_n2 ratio_n1 ratio_n0 cp_en_n cp_boost_n park_n div_rst_n vdd 0"
# every run starts from uic: the operating point of the whole IP does not converge (dynamic
# tspc nodes, the ring's keepers), so the ring gets a kick and the bias its settled state instead
loads="cck0 ck0 0 10f
cck90 ck90 0 10f
cck180 ck180 0 10f
cck270 ck270 0 10f"
kick=".ic v(xdut.p0)=0 v(xdut.p180)={vdd/2}"

# logic-side levels: each line "port value-at-window-0 value-at-window-1 ..."
# band b has 7-b ones in its thermometer code; the logic side carries complements
band_level() { [ "$2" -lt $((7 - $1)) ] && echo 0 || echo "$vdd"; }
code_level() { [ $(( ($1 >> $2) & 1 )) -eq 1 ] && echo 0 || echo "$vdd"; }

# pwl sources for a list of windows "band:word" of the given length, from time start
window_sources() {
    start=$1; length=$2; shift 2
    for port in band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0; do
        bit=${port#*_n}
        line="v$port $port 0 pwl(0"
        t=$start; first=1
        for window in "$@"; do
            b=${window%:*}; w=${window#*:}
            case $port in
                band*) level=$(band_level "$b" "$bit") ;;
                dac*) level=$(code_level "$w" "$bit") ;;
            esac
            if [ $first -eq 1 ]; then
                line="$line $level"; first=0
            else
                line="$line ${t}n $previous $(awk -v t="$t" 'BEGIN { print t + 0.02 }')n $level"
            fi
            previous=$level
            t=$(awk -v t="$t" -v l="$length" 'BEGIN { print t + l }')
        done
        echo "$line)"
    done
    echo "vratio_n2 ratio_n2 0 $( [ $((ratio & 4)) -ne 0 ] && echo 0 || echo "$vdd")"
    echo "vratio_n1 ratio_n1 0 $( [ $((ratio & 2)) -ne 0 ] && echo 0 || echo "$vdd")"
    echo "vratio_n0 ratio_n0 0 $( [ $((ratio & 1)) -ne 0 ] && echo 0 || echo "$vdd")"
    echo "vcp_en_n cp_en_n 0 {vdd}"
    echo "vcp_boost_n cp_boost_n 0 {vdd}"
    echo "vpark_n park_n 0 {vdd}"
    echo "vdiv_rst_n div_rst_n 0 0"
}


# bias settle: the bias with the blocks that take its currents, parked, without the ring, whose
# step would make this run as long as the loop itself; the state is kept for the runs that follow
settle_bias() {
    settle=${LOOP_SETTLE_NS:-120}
    {
        deck_head "iliq loop bench, bias settle"
        echo ".subckt bias_only ref_in vdd vss"
        echo "xrefbuf ref_in ref vdd vss refbuf"
        echo "xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss bias"
        echo "xcp vss vdd vss vdd vss vss ibias_cp vprop vdd vss cp"
        echo "xprop vprop vrest vlow vss vdd vss propnode"
        echo "xidac vdd vss vss vss vss vss vss vss vss vss idac ibias_dac vdd vss idac"
        echo "xtail vprop idac ibias_tail vring vdd vss tail"
        echo "* the ring's draw near 5 ghz at mid supply"
        echo "rring vring vss 100"
        echo ".ends"
        echo "xdut ref_in vdd 0 bias_only"
        echo "* the divider's taps and vprop start at rest, or vprop's capacitor would pull vrest down for a hundred ns"
        echo ".ic v(xdut.vrest)={vdd/2} v(xdut.vlow)={vdd/2-12m} v(xdut.vprop)={vdd/2}"
        echo ".control"
        echo "set filetype=ascii"
        # 4 ps at most: trap at 10 ps stalls on the reference edges that clock the bias
        echo "tran 4p ${settle}n $(awk -v s="$settle" 'BEGIN { print s - 0.05 }')n 4p uic"
        echo "write settle.raw"
        echo ".endc"
        echo ".end"
    } > settle.sp
    run_spice settle.sp
    awk -v keep="" -f "$root/benches/loop/state.awk" settle.raw | grep -E '^\.ic v\((xdut\.xbias\.|xdut\.ibias_|xdut\.vrest|xdut\.vlow|xdut\.vprop)' > bias.ic ||
        { echo "no bias state in settle.raw" >&2; exit 1; }
}

# gear: with the logic's bridges, trap stalls on "timestep too small" at the park and code lines
loop_deck() {
    method=gear
    deck_head "iliq loop bench, closed loop" "$1"
    method=trap
    echo "xdut $dut_ports iliq"
    echo "$loads"
    [ "${oscillator:-transistors}" = fitted ] || echo "$kick"
    echo ".include bias.ic"
    echo "vrst rst_a 0 pwl(0 0 2n 0 2.02n {vdd})"
    echo "abin [rst_a ref_l fb_l late_l] [d_rst d_ref_l d_fb_l d_late_l] tologic"
    echo ".model tologic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p"
    echo "actrl [d_rst ~d_ref_l ~d_fb_l ~d_late_l] [d_band_n6 d_band_n5 d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_ratio_n2 d_ratio_n1 d_ratio_n0 d_cp_en_n d_cp_boost_n d_park_n d_div_rst_n d_lock d_lol d_cal_fail] logic"
    # d_cosim's outputs default to 1 ns after their inputs: 30 ps stands for the flops' clock to output
    echo ".model logic d_cosim simulation=\"./iliq_cosim.so\" delay=30e-12"
    echo "about [d_band_n6 d_band_n5 d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_ratio_n2 d_ratio_n1 d_ratio_n0 d_cp_en_n d_cp_boost_n d_park_n d_div_rst_n d_lock d_lol d_cal_fail] [a_band_n6 a_band_n5 a_band_n4 a_band_n3 a_band_n2 a_band_n1 a_band_n0 a_dac_n9 a_dac_n8 a_dac_n7 a_dac_n6 a_dac_n5 a_dac_n4 a_dac_n3 a_dac_n2 a_dac_n1 a_dac_n0 a_ratio_n2 a_ratio_n1 a_ratio_n0 a_cp_en_n a_cp_boost_n a_park_n a_div_rst_n lock lol cal_fail] fromlogic"
    echo ".model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p"
    # the logic's output drivers: an ideal bridge edge straight into a kit cell's extracted input
    # network stalls the time step, so each line goes through 1 kohm as a small driver would
    for line in band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 ratio_n2 ratio_n1 ratio_n0 cp_en_n cp_boost_n park_n div_rst_n; do
        echo "rdrive_$line a_$line $line 1k"
    done
    echo "bclosed closed 0 v = u(time - 10n) * u($half - v(cp_en_n))"
    echo "bfbclosed fb_closed 0 v = v(closed) * v(xdut.fb)"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save refsrc xdut.ref xdut.fb xdut.divclk xdut.vprop lock lol cal_fail cp_en_n cp_boost_n closed fb_closed"
}

# preset: every band at word 0 and full word with vprop at vrest, then three words around the
# target in the chosen band; sets band and word, and leaves sweep.freq and refine.freq
preset_sweep() {
    sweep() {
        name=$1; shift
        {
            deck_head "iliq loop bench, $name"
            window_sources 0 2.5 "$@"
            echo "xdut $dut_ports iliq"
            echo "$loads"
    [ "${oscillator:-transistors}" = fitted ] || echo "$kick"
            echo ".include bias.ic"
            echo ".control"
            echo "set wr_singlescale"
            echo "set wr_vecnames"
            echo "tran 4p $(awk -v c="$#" 'BEGIN { print c * 2.5 }')n 0 4p uic"
            echo "wrdata $name.txt v(ck0)"
            echo ".endc"
            echo ".end"
        } > "$name.sp"
        run_spice "$name.sp"
        index=0
        for window in "$@"; do
            from=$(awk -v i="$index" 'BEGIN { print (i * 2.5 + 1.0) * 1e-9 }')
            to=$(awk -v i="$index" 'BEGIN { print (i * 2.5 + 2.45) * 1e-9 }')
            f=$("$meas" freq --column "v(ck0)" --level "$half" --from "$from" --to "$to" "$name.txt" | awk '$1 == "freq_ghz" { print $3 }')
            [ -n "$f" ] || { echo "no frequency in window $window" >&2; exit 1; }
            echo "$window $f"
            index=$((index + 1))
        done > "$name.freq"
    }

    sweep sweep 0:0 0:1023 1:0 1:1023 2:0 2:1023 3:0 3:1023 4:0 4:1023 5:0 5:1023 6:0 6:1023 7:0 7:1023
    pick=$(awk -v t="$target" '
        { split($1, a, ":"); f[a[1], a[2]] = $2 }
        END {
            best = -1
            for (b = 0; b < 8; b++) {
                lo = f[b, 0]; hi = f[b, 1023]
                if (lo <= t && t <= hi) { x = (t - lo) / (hi - lo); d = x > 0.5 ? x - 0.5 : 0.5 - x
                    if (best < 0 || d < bestd) { best = b; bestd = d; bestx = x } }
            }
            if (best < 0) exit 1
            printf "%d %d\n", best, int(bestx * 1023 + 0.5)
        }' sweep.freq) || { echo "no band reaches $target GHz" >&2; cat sweep.freq >&2; exit 1; }
    band=${pick% *}; guess=${pick#* }
    lo=$((guess - 48)); [ $lo -lt 0 ] && lo=0
    hi=$((guess + 48)); [ $hi -gt 1023 ] && hi=1023
    sweep refine "$band:$lo" "$band:$guess" "$band:$hi"
    word=$(awk -v t="$target" '
        { split($1, a, ":"); w[NR] = a[2]; f[NR] = $2 }
        END {
            i = (t < f[2]) ? 1 : 2
            x = w[i] + (t - f[i]) * (w[i + 1] - w[i]) / (f[i + 1] - f[i])
            if (x < 0) x = 0; if (x > 1023) x = 1023
            printf "%d\n", x + 0.5
        }' refine.freq)
}

# reference for a run that places its first comparison: the nominal edges up to the one at $1, then
# an edge error_ps from the feedback edge $2 at the pfd ($3 and $4 are the buffered and source edges
# that give refbuf's delay), then the period again up to $5 ns
moved_reference() {
    awk -v last="$1" -v fb="$2" -v buf="$3" -v src="$4" -v stop="$5" -v e="$error_ps" -v v="$vdd" 'BEGIN {
        period = 4e-9; edge = 25e-12; width = 1.975e-9
        moved = fb - e * 1e-12 - (buf - src) - edge / 2
        if (moved - last < 2.1e-9 || moved - last > 7.9e-9) { print "moved edge out of range" > "/dev/stderr"; exit 1 }
        printf "vref refsrc 0 pwl(0 0"
        for (t = 1e-9; t < last + period / 2; t += period)
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + edge, v, t + edge + width, v, t + 2 * edge + width
        for (t = moved; t < stop * 1e-9; t += period)
            printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + edge, v, t + edge + width, v, t + 2 * edge + width
        print ")"
    }'
}
