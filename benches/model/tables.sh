# the blocks' tables at this corner on transistors, written to tables.txt in the run folder; sourced by the
# model bench, and run by the loop bench in a folder of its own
. benches/common.sh
setup_run

[ -x "$meas" ] || { echo "$meas is missing: run make" >&2; exit 1; }

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
dac_words="0 1 2 4 8 16 32 64 128 256 511 512 768 1023"
pump_offsets="-0.012 0 0.05 0.1"
trim_step=0.04

deck_head() {
    cat <<END
$1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include $root/spice/ring.sp
.include kit.sp
.param wire_scale=1
.options method=trap klu=0 itl4=50
vdd vdd 0 {vdd}
.ic v(vdd)={vdd}

* reference periodic from t = 0, through the pin's source impedance
vref refsrc 0 pulse(0 {vdd} 0 25p 25p 1.975n 4n)
rref refsrc ref_in {100*res_scale}
cref ref_in 0 {20f*cap_scale}
xrefbuf ref_in ref vdd 0 refbuf
END
}

bias_block="xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd 0 bias"

# a logic line into a block pin through a kit inverter: a level (0 or 1) or the complement's pwl
line() {
    case $2 in
        0) source="{vdd}" ;;
        1) source=0 ;;
        *) source=$2 ;;
    esac
    echo "v$1_n $1_n 0 $source"
    echo "xinv$1 0 vdd $1_n $1 INVx1_ASAP7_75t_R"
    echo "cw$1 $1 0 {0.15f*wire_scale}"
}

# pwl of the complement of a level per window: pwl_windows START LENGTH LEVEL...
pwl_windows() {
    echo "$@" | awk '{
        start = $1; length_ns = $2
        text = "pwl(0 " ($3 ? 0 : "{vdd}")
        for (i = 4; i <= NF; i++) {
            if ($i == $(i - 1)) continue
            t = start + (i - 3) * length_ns
            text = text sprintf(" %gn %s %gn %s", t, ($(i - 1) ? 0 : "{vdd}"), t + 0.02, ($i ? 0 : "{vdd}"))
        }
        print text ")" }'
}

# code lines for a list of dac words, one a window
code_lines() {
    start=$1 length_ns=$2
    shift 2
    for bit in 9 8 7 6 5 4 3 2 1 0; do
        levels=$(for word in "$@"; do echo $(( (word >> bit) & 1 )); done)
        line code$bit "$(pwl_windows "$start" "$length_ns" $levels)"
    done
}

# band lines for a list of bands, one a window; band b has 7 - b ones
band_lines() {
    start=$1 length_ns=$2
    shift 2
    for bit in 6 5 4 3 2 1 0; do
        levels=$(for band in "$@"; do [ "$bit" -lt $((7 - band)) ] && echo 1 || echo 0; done)
        line band$bit "$(pwl_windows "$start" "$length_ns" $levels)"
        echo "xinvb$bit 0 vdd band$bit bandb$bit INVx1_ASAP7_75t_R"
        echo "cwb$bit bandb$bit 0 {0.15f*wire_scale}"
    done
}

measure_line() { echo "meas tran $1"; echo "echo \"$2 = \$&$2\" >> values.txt"; }

# bias settle, with the blocks that take the bias's currents; the ring is a resistor here, since
# its step would make this run as long as the ring deck. The pump is enabled, because its servo
# runs open while it is disabled and takes tens of ns to settle after the enable.
{
    deck_head "model bench, bias settle"
    echo "$bias_block"
    line cp_en 1
    line cp_boost 0
    line park 1
    line up 0
    line dn 0
    echo "xinvupb 0 vdd up upb INVx1_ASAP7_75t_R"
    echo "xinvdnb 0 vdd dn dnb INVx1_ASAP7_75t_R"
    echo "xcp up upb dn dnb cp_en cp_boost ibias_cp vprop vdd 0 cp"
    echo "xprop vprop vrest vlow park vdd 0 propnode"
    code_lines 0 1 0
    echo "xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd 0 idac"
    echo "xtail vprop idac ibias_tail vring vdd 0 tail"
    echo "* the ring's draw near 5 ghz, which follows the transistors and not the passives"
    echo "rring vring 0 100"
    echo ".ic v(vrest)={vdd/2} v(vlow)={vdd/2-12m} v(vprop)={vdd/2-12m}"
    echo ".control"
    echo "set filetype=ascii"
    echo "tran 4p 160n 159.95n 4p uic"
    echo "write settle.raw"
    echo ".endc"
    echo ".end"
} > settle.sp
run_spice settle.sp
awk -v keep="xbias. xcp. ibias_cp ibias_dac ibias_tail vrest vlow" -f "$root/benches/loop/state.awk" settle.raw > bias.ic ||
    exit 1
grep -q "xbias\." bias.ic || { echo "no bias state in settle.raw" >&2; exit 1; }
# the tail's filtered gate, vmid and start-up timer, for the decks that hold the tail; under uic they
# would start at zero and run the bypass again
awk -f "$root/benches/loop/state.awk" settle.raw | grep -Ev '^\.ic v\((vring|vprop|vdd)\)|#' > settled.ic || exit 1
awk -f "$root/benches/loop/settled.awk" settled.ic > settle.ic || exit 1
grep -E '^\.ic v\(xtail\.' settle.ic > tail.ic || { echo "no tail state in settle.raw" >&2; exit 1; }

# windows of 6 ns: a dac word in each, read over its last 2 ns, and a pump state in the first ten
# (a lead-in and the vprop offsets plain, then a boosted lead-in and the offsets boosted), each with
# a both, an up and a down pulse of 0.4 ns; the pulses stay short because the pump's dummy branch
# droops while one side is steered to vprop
rm -f values.txt
pump_states="0 $pump_offsets 0 $pump_offsets"
{
    deck_head "model bench, dac and pump"
    echo "$bias_block"
    echo ".include bias.ic"
    code_lines 0 6 $dac_words
    echo "xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd 0 idac"
    echo "vdac idac_tail idac 0"
    echo "xtail vrest idac_tail ibias_tail vring vdd 0 tail"
    echo ".include tail.ic"
    echo "rring vring 0 100"
    echo
    echo "* vprop held at vrest plus an offset, the pump's current read in vpump"
    echo "$pump_states" | awk '{
        text = "pwl(0 " $1
        for (i = 2; i <= NF; i++) text = text sprintf(" %gn %s %gn %s", 6 * (i - 1), $(i - 1), 6 * (i - 1) + 0.02, $i)
        print "voffset offset 0 " text ")" }'
    echo "bhold held 0 v = v(vrest) + v(offset)"
    echo "vpump vprop held 0"
    line cp_en 1
    line cp_boost "$(pwl_windows 0 6 0 0 0 0 0 1 1 1 1 1)"
    pulses() {
        awk -v at="$1" 'BEGIN {
            text = "pwl(0 {vdd}"
            count = split(at, times, " ")
            for (w = 0; w < 10; w++)
                for (k = 1; k <= count; k++) {
                    t = 6 * w + times[k]
                    text = text sprintf(" %gn {vdd} %gn 0 %gn 0 %gn {vdd}", t, t + 0.02, t + 0.4, t + 0.42)
                }
            print text ")" }'
    }
    line up "$(pulses "0.8 2")"
    line dn "$(pulses "0.8 3.2")"
    echo "xinvupb 0 vdd up upb INVx1_ASAP7_75t_R"
    echo "xinvdnb 0 vdd dn dnb INVx1_ASAP7_75t_R"
    echo "xcp up upb dn dnb cp_en cp_boost ibias_cp vprop vdd 0 cp"
    echo ".control"
    echo "tran 4p $(echo $dac_words | awk '{ print 6 * NF }')n 0 4p uic"
    measure_line "tr1 when v(ref)=$half rise=1 td=1n" tr1
    measure_line "tr19 when v(ref)=$half rise=19 td=1n" tr19
    measure_line "vrest avg v(vrest) from=4n to=80n" vrest
    measure_line "vlow avg v(vlow) from=4n to=80n" vlow
    index=0
    for word in $dac_words; do
        measure_line "idac_w$word avg i(vdac) from=$((index * 6 + 4))n to=$((index * 6 + 6))n" "idac_w$word"
        index=$((index + 1))
    done
    state=0
    for point in x 0 1 2 3 x 4 5 6 7; do
        at=$((6 * state))
        state=$((state + 1))
        [ "$point" = x ] && continue
        measure_line "v_$point avg v(vprop) from=${at}.4n to=${at}.75n" "v_$point"
        measure_line "both_$point avg i(vpump) from=${at}.95n to=$((at + 1)).15n" "both_$point"
        measure_line "up_$point avg i(vpump) from=$((at + 2)).15n to=$((at + 2)).35n" "up_$point"
        measure_line "dn_$point avg i(vpump) from=$((at + 3)).35n to=$((at + 3)).55n" "dn_$point"
    done
    echo ".endc"
    echo ".end"
} > blocks.sp
run_spice blocks.sp

# fb edges for the probes (ps from the reference edge), each after a cycle 1.8 ns early so that the
# bbpd's latch must flip, or after a cycle of its own skew with "repeat" first; the first reference
# edges get a feedback edge of their own, at the first probe's skew with "repeat"
probe_edges() {
    lead=-1800
    [ "$1" = repeat ] && { lead=; shift; }
    echo "$@" | awk -v lead="$lead" '{
        if (lead == "") {
            start = 4e-9 + $1 * 1e-12
            printf " %.6g {vdd} %.6g 0 %.6g 0 %.6g {vdd}", start - 10e-12, start + 10e-12, start + 990e-12, start + 1010e-12
        } else
            printf " 2.2e-09 {vdd} 2.22e-09 0 3.2e-09 0 3.22e-09 {vdd}"
        for (k = 1; k <= NF; k++)
            for (pass = 0; pass < 2; pass++) {
                start = 8e-9 * k + pass * 4e-9 + (pass || lead == "" ? $k : lead) * 1e-12
                printf " %.6g {vdd} %.6g 0 %.6g 0 %.6g {vdd}", start - 10e-12, start + 10e-12, start + 990e-12, start + 1010e-12
            }
    }'
}

# pfd into the pump with the bbpd on the same ref and fb, at the coarse probes; the propnode's r
# and c from a current step. The probes span the bbpd's flip at every corner and hold the two within
# 30 ps that the pfd's figures average. The charge into the held vprop is read from each probe's
# second comparison, which follows one of the same skew as in the loop, because the 1.8 ns lead cycle
# droops the pump's sources and moved the next comparison's charge by 0.1 to 0.25 fC plain and 0.5 fC
# under boost. The first two probes run under boost and the others plain, since boost turned on
# mid-deck still moved a charge 6 ns later by up to 2 fC, and turned off by 0.03 fC at most.
pfd_probes="0 30 -30 60"
boost_probes="0 30"
{
    deck_head "model bench, pfd and bbpd"
    echo "$bias_block"
    echo ".include bias.ic"
    echo "vfb_n fb_n 0 pwl(0 {vdd}$(probe_edges repeat $pfd_probes))"
    echo "xinvfb 0 vdd fb_n fb INVx1_ASAP7_75t_R"
    line cp_en 1
    # boost switched 2 ns before a probe's first comparison
    line cp_boost "$(pwl_windows 6 8 $(for probe in $pfd_probes; do
        case " $boost_probes " in *" $probe "*) echo 1 ;; *) echo 0 ;; esac
    done))"
    echo "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd"
    echo "xcp up upb dn dnb cp_en cp_boost ibias_cp vprop vdd 0 cp"
    echo "vhold vprop vrest 0"
    echo "xbbpd fb ref late vdd 0 bbpd"
    echo "xinvlate 0 vdd late late_l INVx1_ASAP7_75t_R"
    echo
    echo "xprop vstep vtest vtestlow park_rc vdd 0 propnode"
    echo "vtest vtest 0 {vdd/2}"
    echo "vtestlow vtestlow 0 {vdd/2-12m}"
    line park_rc 0
    echo "istep 0 vstep pwl(0 0 8n 0 8.01n 10u)"
    echo ".ic v(vstep)={vdd/2}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    # 1.5 ps at most: at ff this deck stopped on "timestep too small" at ref_in with 4 ps, and at
    # vhold with 2 ps from another settled bias
    echo "tran 2p 40n 0 1.5p uic"
    echo "wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(late) i(vhold)"
    measure_line "rc_before avg v(vstep) from=6n to=8n" rc_before
    measure_line "rc_after avg v(vstep) from=38n to=40n" rc_after
    echo "let rc_level = rc_before + 0.632 * (rc_after - rc_before)"
    measure_line "rc_cross when v(vstep)=\$&rc_level rise=1" rc_cross
    echo ".endc"
    echo ".end"
} > pfd.sp
run_spice pfd.sp
awk -v level="$half" -v probes="$pfd_probes" -f "$root/benches/model/compare.awk" pfd.txt > pfd.out || exit 1

# vrest's source resistance from a 20 ua step into it; its capacitance is the netlist's 6 pf, read
# back through cap_scale, since the buffer's own response is far faster than the loop's
{
    deck_head "model bench, vrest source"
    echo "$bias_block"
    echo ".include bias.ic"
    echo "vcap_scale cap_scale_probe 0 {cap_scale}"
    echo "irest 0 rest_in pwl(0 0 30n 0 30.01n 20u)"
    echo "vrest_in rest_in vrest 0"
    echo ".control"
    echo "tran 2p 60n 0 2p uic"
    measure_line "rest_before avg v(vrest) from=24n to=30n" rest_before
    measure_line "rest_after avg v(vrest) from=50n to=60n" rest_after
    measure_line "rest_step avg i(vrest_in) from=50n to=60n" rest_step
    measure_line "rest_cap_scale avg v(cap_scale_probe) from=50n to=60n" rest_cap_scale
    echo ".endc"
    echo ".end"
} > vrest.sp
run_spice vrest.sp

# the bbpd's flip to within a quarter ps in two passes of its own, corrected for the skew at the pins
bbpd_deck() {
    name=$1
    shift
    {
        deck_head "model bench, bbpd $name"
        # damped trap: the bbpd's first reference edges stop plain trap on "timestep too small" at ff
        echo ".options xmu=0.45"
        echo "vfb_n fb_n 0 pwl(0 {vdd}$(probe_edges "$@"))"
        echo "xinvfb 0 vdd fb_n fb INVx1_ASAP7_75t_R"
        line cp_en 1
        echo "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd"
        echo "xbbpd fb ref late vdd 0 bbpd"
        echo "xinvlate 0 vdd late late_l INVx1_ASAP7_75t_R"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 2p $(echo "$@" | awk '{ print 8 * (NF + 1) }')n 0 2p uic"
        echo "wrdata $name.txt v(ref) v(fb) v(up) v(dn) v(late)"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    run_spice "$name.sp"
    awk -v level="$half" -v probes="$*" -f "$root/benches/model/compare.awk" "$name.txt" > "$name.out" || exit 1
}

flip() {
    sort -k2,2g "$1" | awk '$1 == "probe" { if ($5 == 0) low = $2; else if (high == "") high = $2 }
        END { if (low == "" || high == "" || low > high) exit 1; printf "%g %g\n", low, high }' ||
        { echo "the bbpd does not flip once in $1" >&2; cat "$1" >&2; exit 1; }
}
set -- $(flip pfd.out)
bbpd_deck bbpd_coarse $(awk -v a="$1" -v b="$2" 'BEGIN { for (i = 0; i <= 8; i++) printf "%.3f ", a + (b - a) * i / 8 }')
set -- $(flip bbpd_coarse.out)
bbpd_deck bbpd_fine $(awk -v a="$1" -v b="$2" 'BEGIN { for (i = 0; i <= 8; i++) printf "%.3f ", a + (b - a) * i / 8 }')
cat pfd.out bbpd_coarse.out bbpd_fine.out >&2

# ring windows of 1.6 ns as band:word:trim, from the settled bias, with :x on the lead-in windows
# that the table does not use; the order gives single band steps both ways and the largest moves
# (7 to 0 and 0 to 7). Within the read windows only the band or the trim moves, and the ring follows
# either within 0.7 ns; the word moves in the lead-ins alone, since the dac is slower.
ring_ns=1.6
windows="0:0:0:x"
for band in 0 1 2 3 4 5 6 7; do windows="$windows $band:0:0"; done
for band in 0 1 2 3 4 5 6 7; do windows="$windows $band:0:1"; done
windows="$windows 7:1023:0:x"
for band in 7 6 5 4 3 2 1 0; do windows="$windows $band:1023:0"; done
windows="$windows 7:1023:0:x"
count=$(echo $windows | wc -w)
{
    deck_head "model bench, ring"
    echo "$bias_block"
    # no uic: under uic the devices' internal nodes start at zero, which .ic cannot reach, and the kick
    # to the bias's mirror gates slows the ring by up to 1% for some 40 ns; the operating point holds
    # every node of the settle run instead, and rshunt gives the switched-off band capacitors a path
    echo ".include settle.ic"
    echo ".options rshunt=1e12"
    line cp_en 0
    line cp_boost 0
    line up 0
    line dn 0
    echo "xinvupb 0 vdd up upb INVx1_ASAP7_75t_R"
    echo "xinvdnb 0 vdd dn dnb INVx1_ASAP7_75t_R"
    echo "xcp up upb dn dnb cp_en cp_boost ibias_cp vprop_cp vdd 0 cp"
    echo "vcp vprop_cp vrest 0"
    code_lines 0 $ring_ns $(for window in $windows; do echo "$window" | cut -d: -f2; done)
    band_lines 0 $ring_ns $(for window in $windows; do echo "${window%%:*}"; done)
    echo "$windows" | awk -v step=$trim_step -v length_ns=$ring_ns '{
        text = "pwl(0 0"
        for (i = 2; i <= NF; i++) {
            split($(i - 1), a, ":"); split($i, b, ":")
            if (a[3] != b[3]) text = text sprintf(" %gn %g %gn %g", length_ns * (i - 1), a[3] * step, length_ns * (i - 1) + 0.02, b[3] * step)
        }
        print "vtrim trim 0 " text ")" }'
    echo "bprop vprop 0 v = v(vlow) + v(trim)"
    echo "xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd 0 idac"
    echo "xtail vprop idac ibias_tail vring vdd 0 tail"
    cat <<RING
xring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0 bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd 0 ring
xob0 p0 ck0 vdd 0 obuf
xob90 p90 ck90 vdd 0 obuf
xob180 p180 ck180 vdd 0 obuf
xob270 p270 ck270 vdd 0 obuf
xob45 p45 ck45 vdd 0 obuf
xob135 p135 ck135 vdd 0 obuf
xob225 p225 ck225 vdd 0 obuf
xob315 p315 ck315 vdd 0 obuf
cck0 ck0 0 {10f*cap_scale}
cck90 ck90 0 {10f*cap_scale}
cck180 ck180 0 {10f*cap_scale}
cck270 ck270 0 {10f*cap_scale}

* the divider's input and its dummies as a kit inverter and 0.5 ff each, as on the ring bench,
* so that the divider's transistors do not lengthen this deck
RING
    for phase in 45 135 225 315; do
        echo "xdiv$phase 0 vdd ck$phase dv$phase INVx1_ASAP7_75t_R"
        echo "cdiv$phase ck$phase 0 {0.5f*cap_scale}"
    done
    cat <<RING
.ic v(p0)=0 v(p180)={vdd/2}
RING
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    # 2.5 ps at most, as on the ring bench, whose slow bands stall at ff on a longer step
    echo "tran 2.5p $(awk -v c="$count" -v l="$ring_ns" 'BEGIN { print c * l }')n 0 2.5p"
    echo "wrdata ring.txt v(ck0) v(ck90) v(ck180) v(ck270)"
    echo "let applied = v(vprop) - v(vlow)"
    # the second window with the trim step applied, clear of the step
    trim_window=$(echo $windows | awk '{ for (i = 1; i <= NF; i++) if ($i ~ /:1$/) { print i; exit } }')
    echo "meas tran trim_applied avg applied from=$(awk -v w="$trim_window" -v l="$ring_ns" 'BEGIN { print w * l + 0.7 }')n to=$(awk -v w="$trim_window" -v l="$ring_ns" 'BEGIN { print (w + 1) * l - 0.05 }')n"
    echo "echo \"trim_applied = \$&trim_applied\" >> values.txt"
    echo ".endc"
    echo ".end"
} > ring.sp
run_spice ring.sp

index=0
for window in $windows; do
    from=$(awk -v i="$index" -v l="$ring_ns" 'BEGIN { print (i * l + 0.7) * 1e-9 }')
    to=$(awk -v i="$index" -v l="$ring_ns" 'BEGIN { print ((i + 1) * l - 0.05) * 1e-9 }')
    f=$("$meas" freq --column "v(ck0)" --level "$half" --from "$from" --to "$to" ring.txt | awk '$1 == "freq_ghz" { print $3 }')
    [ -n "$f" ] || { echo "no frequency in window $index ($window)" >&2; exit 1; }
    echo "$window $f"
    index=$((index + 1))
done > ring.freq
cat ring.freq >&2

low=$(awk -v v="$vdd" 'BEGIN { print 0.3 * v }')
high=$(awk -v v="$vdd" 'BEGIN { print 0.7 * v }')
ring_runts=$("$meas" runts --low "$low" --high "$high" --min-freq 2e9 --from 4e-10 ring.txt | awk '$1 == "runt_pulses" { print $3 }')
[ -n "$ring_runts" ] || { echo "no runt count from the ring deck" >&2; exit 1; }
echo "ring deck, band moves of 1 and 7 bands while running: $ring_runts runt pulses (transistors)" >&2
checked=7
[ "$ring_runts" -eq 0 ] || checked=0

# the table, every entry read back from the decks above
awk -v words="$dac_words" -v boost_probes="$boost_probes" '
    FILENAME == "values.txt" && $2 == "=" { v[$1] = $3; next }
    FILENAME == "ring.freq" { split($1, w, ":"); if (w[4] != "x") f[w[1] ":" w[2] ":" w[3]] = $2 * 1e9; next }
    FILENAME == "pfd.out" && $1 == "probe" {
        n++; skew[n] = $3; up[n] = $6; dn[n] = $7
        mode = index(" " boost_probes " ", " " $2 " ") ? "charge_boost" : "charge"
        if ($8 == "") { print "no charge for probe " $2 " in pfd.out" > "/dev/stderr"; bad = 1 }
        point = count_of[mode]++
        name[++charges] = mode "_width" point; value[charges] = $3 * 1e-12
        name[++charges] = mode point; value[charges] = $8 * 1e-15
        next
    }
    FILENAME == "bbpd_fine.out" && $1 == "probe" { if ($5 == 0) early = $3; else if (late == "") late = $3 }
    function need(name) { if (!(name in v)) { print "missing " name > "/dev/stderr"; bad = 1 } return v[name] }
    function ring(key) { if (!(key in f)) { print "missing ring point " key > "/dev/stderr"; bad = 1 } return f[key] }
    END {
        printf "fref %.9g\n", 18 / (need("tr19") - need("tr1"))
        printf "vrest %.6g\nvlow %.6g\n", need("vrest"), need("vlow")
        step = need("rest_step"); step = step < 0 ? -step : step
        printf "vrest_r %.6g\n", (step > 0 ? (need("rest_after") - need("rest_before")) / step : 0)
        printf "vrest_c %.6g\n", 6e-12 * need("rest_cap_scale")
        r = (need("rc_after") - need("rc_before")) / 10e-6
        printf "r %.6g\nc %.6g\n", r, (need("rc_cross") - 8.005e-9) / r
        printf "trim_step %.6g\n", need("trim_applied")
        for (b = 0; b < 8; b++) {
            printf "f_bottom%d %.6g\n", b, ring(b ":0:0")
            printf "f_top%d %.6g\n", b, ring(b ":1023:0")
            printf "f_trim%d %.6g\n", b, ring(b ":0:1")
        }
        count = split(words, word, " ")
        for (k = 1; k <= count; k++) printf "idac_w%d %.6g\n", word[k], need("idac_w" word[k])
        for (p = 0; p < 4; p++) {
            q = p + 4
            printf "pump_v%d %.6g\n", p, need("v_" p)
            printf "icp_up%d %.6g\nicp_down%d %.6g\nicp_both%d %.6g\n", p, need("up_" p), p, -need("dn_" p), p, need("both_" p)
            printf "icp_boost_up%d %.6g\nicp_boost_down%d %.6g\nicp_boost_both%d %.6g\n", p, need("up_" q), p, -need("dn_" q), p, need("both_" q)
        }

        # pump: charge per comparison against the net width at the pins, plain and boosted
        if (count_of["charge"] != 2 || count_of["charge_boost"] != 2) {
            print "pfd.out wants two plain and two boosted probes" > "/dev/stderr"; bad = 1
        }
        for (k = 1; k <= charges; k++) printf "%s %.6g\n", name[k], value[k]

        # pfd: net up time less the skew at the pins, within 30 ps of zero skew
        for (k = 1; k <= n; k++) if (skew[k] > -30 && skew[k] < 30 && up[k] > 0 && dn[k] > 0) {
            offset += (up[k] - dn[k]) - skew[k]; reset += (up[k] < dn[k] ? up[k] : dn[k]); m++
        }
        if (!m) { print "no pfd probe with both pulses within 30 ps" > "/dev/stderr"; bad = 1 }
        else printf "pfd_reset %.6g\npfd_offset %.6g\n", reset / m * 1e-12, offset / m * 1e-12

        # bbpd: late once fb follows ref by more than minus the offset
        if (early == "" || late == "") { print "no bbpd flip in the fine pass" > "/dev/stderr"; bad = 1 }
        else printf "bbpd_offset %.6g\n", -(early + late) / 2 * 1e-12
        if (bad) exit 1
    }' values.txt ring.freq pfd.out bbpd_fine.out > tables.txt || exit 1

