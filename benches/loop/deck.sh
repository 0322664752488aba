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
netlist() {
    if [ -z "$behav" ]; then
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/spice/ring.sp"
        echo ".include $root/spice/div.sp"
    else
        for block in refbuf bias pfd cp propnode bbpd idac tail bandcap ring obuf tspc23 divload div; do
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
    # klu=0: under KLU these decks stalled on "timestep too small" at points that moved with every option
    echo ".options method=trap klu=0 xtrtol=7 itl4=50"
    if [ "${2:-}" = own ]; then
        echo "* the iliq's own supply, its current through vip"
        if [ "${ripple_mv:-0}" = 0 ]; then
            echo "vsupply supply 0 {vdd}"
        else
            echo "vsupply supply 0 sin({vdd} ${ripple_mv}m 250meg)"
        fi
        echo "vip supply vdd 0"
    else
        echo "vdd vdd 0 {vdd}"
    fi
    echo "* under uic every node starts at zero: the supply starts at its value, so no capacitor to it kicks its node"
    echo ".ic v(vdd)={vdd}"
    echo "vref refsrc 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)"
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

. "$root/benches/loop/levels.sh"

# pwl sources for a list of windows "band:word" of the given length, from time start, each through 1 kohm
# into its kit inverter like the logic's lines
window_sources() {
    start=$1; length=$2; shift 2
    for port in band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0; do
        bit=${port#*_n}
        line="v$port s_$port 0 pwl(0"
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
        echo "rdrive_$port s_$port $port 1k"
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
    settle=${LOOP_SETTLE_NS:-160}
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
    awk -v keep="" -f "$root/benches/loop/state.awk" settle.raw | grep -E '^\.ic v\((xdut\.xbias\.|xdut\.xtail\.|xdut\.ibias_|xdut\.vrest|xdut\.vlow|xdut\.vprop)' > settle.ic ||
        { echo "no bias state in settle.raw" >&2; exit 1; }
    awk -v prefix=xdut. -f "$root/benches/loop/settled.awk" settle.ic > bias.ic || exit 1
}

code_nodes="xdut.band6 xdut.band5 xdut.band4 xdut.band3 xdut.band2 xdut.band1 xdut.band0 xdut.code9 xdut.code8 xdut.code7 xdut.code6 xdut.code5 xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0"

# the whole iliq with the logic in d_cosim; the caller adds save, tran and its outputs
loop_deck() {
    deck_head "iliq loop bench, closed loop" own
    echo "xdut $dut_ports iliq"
    echo "$loads"
    echo "$kick"
    echo ".include bias.ic"
    echo "vrst rst_a 0 pwl(0 0 0.5n 0 0.52n {vdd})"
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
}

# the lines that the logic drives in the loop, each a dc source through 1 kohm into its kit inverter, with
# the code lines at a band and word
level_sources() {
    for port in $code_ports; do
        echo "v$port s_$port 0 dc $(port_level "$1" "$2" "$port")"
        echo "rdrive_$port s_$port $port 1k"
    done
    echo "vratio_n2 ratio_n2 0 $( [ $((ratio & 4)) -ne 0 ] && echo 0 || echo "$vdd")"
    echo "vratio_n1 ratio_n1 0 $( [ $((ratio & 2)) -ne 0 ] && echo 0 || echo "$vdd")"
    echo "vratio_n0 ratio_n0 0 $( [ $((ratio & 1)) -ne 0 ] && echo 0 || echo "$vdd")"
    echo "vcp_en_n cp_en_n 0 {vdd}"
    echo "vcp_boost_n cp_boost_n 0 {vdd}"
    echo "vpark_n park_n 0 {vdd}"
    echo "vdiv_rst_n div_rst_n 0 0"
}

# the part of iliq that sets the ring's frequency with the loop open, for the preset: the ring and its
# buffers with their loads, the tail, the dac, the bias and the parked proportional node. The pump stays,
# disabled, since it takes the bias's current and leaks into vprop. The divider and its dummies are their
# clocked input stages, all in reset during the preset.
ring_ports="ref_in ck0 ck90 ck180 ck270 band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 cp_en_n cp_boost_n park_n vdd 0"
ring_part() {
    echo ".subckt iliq_ring $(echo "$ring_ports" | sed 's/ 0$/ vss/')"
    echo "xrefbuf ref_in ref vdd vss refbuf"
    echo "xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss bias"
    echo "xcp vss vdd vss vdd cp_en cp_boost ibias_cp vprop vdd vss cp"
    echo "xprop vprop vrest vlow park vdd vss propnode"
    echo "xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd vss idac"
    echo "xtail vprop idac ibias_tail vring vdd vss tail"
    echo "xring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0 bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss ring"
    for phase in 0 90 180 270; do echo "xob$phase p$phase ck$phase vdd vss obuf"; done
    echo "xob45 p45 divclk vdd vss obuf"
    for phase in 135 225 315; do echo "xob$phase p$phase dummy$phase vdd vss obuf"; done
    for net in divclk dummy135 dummy225 dummy315; do echo "xload$net $net vdd vss divload"; done
    for bit in 6 5 4 3 2 1 0; do
        echo "xinvband$bit vss vdd band_n$bit band$bit INVx1_ASAP7_75t_R"
        echo "xinvbandb$bit vss vdd band$bit bandb$bit INVx1_ASAP7_75t_R"
        echo "cwband$bit band$bit vss {0.15f*wire_scale}"
        echo "cwbandb$bit bandb$bit vss {0.15f*wire_scale}"
    done
    for bit in 9 8 7 6 5 4 3 2 1 0; do
        echo "xinvcode$bit vss vdd dac_n$bit code$bit INVx1_ASAP7_75t_R"
        echo "cwcode$bit code$bit vss {0.15f*wire_scale}"
    done
    for line in cp_en cp_boost park; do
        echo "xinv$line vss vdd ${line}_n $line INVx1_ASAP7_75t_R"
        echo "cw$line $line vss {0.15f*wire_scale}"
    done
    echo ".ends"
}

# preset: every band at mid word in windows of 2.5 ns, then in the band whose mid word is nearest the target
# the guess until 45 ns, three words around it and the word picked from those three, in one deck of iliq_ring
# whose sources are altered at each window.
# The bias takes some 40 ns to recover from the start under uic, which moves the ring by about 0.5%, so the
# words are read from 45 ns, where the loop run's close lies, and not in the first windows. Sets band and word.
preset_sweep() {
    {
        deck_head "iliq loop bench, preset sweep"
        level_sources 7 512
        ring_part
        echo "xdut $ring_ports iliq_ring"
        echo "$loads"
        echo "$kick"
        echo ".include bias.ic"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "stop when time > 2.5n"
        # the closed loop's own step: trap's frequency follows the step, 790 ppm faster at 3 ps than at 4
        echo "tran $step 55n 0 $step uic"
        window=1
        for band in 6 5 4 3 2 1 0; do
            level_alters "$band" 512
            echo "delete all"
            echo "stop when time > $(awk -v w="$window" 'BEGIN { print (w + 1) * 2.5 }')n"
            echo "resume"
            window=$((window + 1))
        done
        echo "wrdata sweep.txt v(ck0)"
        echo "shell sh $root/benches/loop/refine.sh $root $target $meas $half $vdd"
        echo "source refine.sp"
        echo "wrdata preset.txt v(ck0)"
        echo "shell sh $root/benches/loop/word.sh $root $target $meas $half $vdd"
        echo "source word.sp"
        echo "wrdata preset.txt v(ck0)"
        echo ".endc"
        echo ".end"
    } > preset.sp
    rm -f refine.pick refine.sp refine.freq word.pick word.sp
    run_spice preset.sp
    [ -s refine.pick ] || { echo "preset.sp: no band picked" >&2; exit 1; }
    [ -s refine.freq ] && [ -s word.pick ] || { echo "preset.sp: no word picked from the refine windows" >&2; exit 1; }
    read -r band guess < refine.pick
    read -r first_word < word.pick

    # the fourth window reads the ring at the word picked from the three; the word is then taken again
    # between the windows that bracket the target, since the first guess can leave it outside all three
    f=$("$meas" freq --column "v(ck0)" --level "$half" --from 53.5e-9 --to 54.95e-9 preset.txt | awk '$1 == "freq_ghz" { print $3 }')
    [ -n "$f" ] || { echo "no frequency in the window at 52.5 ns" >&2; exit 1; }
    echo "$band:$first_word $f" >> refine.freq
    word=$(awk -v target="$target" -f "$root/benches/loop/windows.awk" -f "$root/benches/loop/word.awk" refine.freq) || { cat sweep.freq refine.freq >&2; exit 1; }
    echo "preset: windows at words $(awk '{ split($1, a, ":"); printf "%s ", a[2] }' refine.freq)read $(awk '{ printf "%s ", $2 }' refine.freq)GHz" >&2
}

# cpu seconds a reference cycle of the whole deck, parked, band 4 at word 512, at 50 and 200 points a ring cycle
loop_cost() {
    for density in 50 200; do
        cost_step=$(awk -v f="$target" -v p="$density" 'BEGIN { printf "%.3gp", 1e3 / (f * p) }')
        {
            deck_head "iliq loop bench, cost at $density points a ring cycle"
            window_sources 0 8 "4:512"
            echo "xdut $dut_ports iliq"
            echo "$loads"
            echo "$kick"
            echo ".include bias.ic"
            echo ".control"
            echo "tran $cost_step 8n 0 $cost_step uic"
            echo ".endc"
            echo ".end"
        } > "cost$density.sp"
        before=$(awk '{ print $16 + $17 }' /proc/$$/stat)
        run_spice "cost$density.sp"
        after=$(awk '{ print $16 + $17 }' /proc/$$/stat)
        awk -v d="$density" -v b="$before" -v a="$after" 'BEGIN { printf "cpu_per_ref_cycle_s_%d = %.1f\n", d, (a - b) / 100 / 2 }'
    done
}
