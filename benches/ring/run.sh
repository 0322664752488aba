. benches/common.sh
setup_run

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
refband=4
full=1023
# the tail's start-up bypass releases some 100 ns after the bias starts
settle=160

# points in run order: name, band, word, vprop (low or rest), window and settling time in ns
# a band runs from word 0 at vlow to the full word at vrest, and the reference band adds the two
# crossed points for the gain on vprop at either word
# a window holds four cycles of a ring 20% slower than at tt after it settles; the tail settles
# with a time constant near 0.35 ns, so the points of the gain get 1.8 ns, the first 2.3 ns
schedule=$(awk -v refband=$refband -v full=$full 'BEGIN {
    for (b = 0; b < 8; b++) {
        s = (b == refband) ? 1.8 : 0.8
        low = 4 / (2.2 * 1.1 ^ b)
        high = 4 / (2.6 * 1.1 ^ b)
        if (b == 0) s = 2.3
        if (b % 2 == 0) {
            printf "b%d_bottom %d 0 low %.2f %.1f\n", b, b, s + low, s
            if (b == refband) printf "b%d_rest %d 0 rest %.2f %.1f\n", b, b, s + low, s
            printf "b%d_top %d %d rest %.2f %.1f\n", b, b, full, s + high, s
            if (b == refband) printf "b%d_fulllow %d %d low %.2f %.1f\n", b, b, full, s + high, s
        } else {
            printf "b%d_top %d %d rest %.2f %.1f\n", b, b, full, s + high, s
            printf "b%d_bottom %d 0 low %.2f %.1f\n", b, b, s + low, s
        }
    }
}')
# 50 points a cycle at the fastest band, and at most 2.5 ps at ff, where the slow bands stall on a
# longer step
case $SIGNOFF_PROCESS in
    ff) step=2.5p ;;
    *) step=3p ;;
esac
runts_start=$(echo "$schedule" | awk '{ t += $5 } END { print t }')
stop=$(awk -v t="$runts_start" 'BEGIN { print t + 3.6 }')

# one pwl a control line: a level for each window, then the band change for runts (band 3 to 4 and
# back at word 512, vprop at rest); with hold set, the first window's level alone
pwl() {
    echo "$schedule" | awk -v line="$1" -v bit="$2" -v vdd="$vdd" -v hold="$hold" -v fixed="$fixed" '
        function level(band, word, select) {
            if (line == "band") return (bit < 7 - band) ? 0 : vdd
            if (line == "dac") return (int(word / 2 ^ bit) % 2) ? 0 : vdd
            return select == "rest" ? 1 : 0
        }
        {
            v = level($2, $3, $4)
            if (hold) { print v; exit }
            if (fixed) { split(fixed, f, " "); print level(f[1], f[2], f[3]); exit }
            if (NR == 1) out = "0 " v
            else if (v != previous) out = out sprintf(" %.3fn %s %.3fn %s", t, previous, t + 0.025, v)
            previous = v; t += $5
        }
        END {
      if (hold fixed) exit
            runts = level(3, 512, "rest")
            if (runts != previous) out = out sprintf(" %.3fn %s %.3fn %s", t, previous, t + 0.025, runts)
            if (line == "band" && bit == 3)
                out = out sprintf(" %.3fn 0 %.3fn %s %.3fn %s %.3fn 0", t + 0.9, t + 0.925, vdd, t + 2.2, vdd, t + 2.225)
            print "pwl(" out ")"
        }'
}

# reference, bias, dac, tail, and the logic's lines through kit inverters
deck_core() {
    cat <<CORE
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include kit.sp
.include $root/spice/ring.sp
.param wire_scale=1
.options method=trap rshunt=1e12
vdd vdd 0 $supply

* own supply for tail and ring, for the power figures
vddr vddr 0 ${ring_supply:-$supply}

* reference periodic from t = 0 through the pins' 100 ohm and 20 ff
vref refsrc 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref refsrc ref_in {100*res_scale}
cref ref_in 0 {20f*cap_scale}
xrefbuf ref_in ref vdd 0 refbuf
xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd 0 bias
ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=4 $ the pump's input diode

* ammeters on the bias lines
vsdac ibias_dac ibias_dac_in 0
vstail ibias_tail ibias_tail_in 0
xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac_in vdd 0 idac
xtail vprop idac ibias_tail_in vring vddr 0 tail

* vprop follows the bias block's own vlow and vrest, as the park switch and the loop filter leave it
bprop vprop 0 v = v(vlow) + v(select) * (v(vrest) - v(vlow)) + ${prop_shift:-0}
vselect select 0 $(pwl select 0)
CORE
    bit=0
    while [ $bit -lt 10 ]; do
        echo "vdac_n$bit dac_n$bit 0 $(pwl dac $bit)"
        echo "xinvcode$bit 0 vdd dac_n$bit code$bit INVx1_ASAP7_75t_R"
        bit=$((bit + 1))
    done
    bit=0
    while [ $bit -lt 7 ]; do
        echo "vband_n$bit band_n$bit 0 $(pwl band $bit)"
        echo "xinvband$bit 0 vdd band_n$bit band$bit INVx1_ASAP7_75t_R"
        echo "xinvbandb$bit 0 vdd band$bit bandb$bit INVx1_ASAP7_75t_R"
        bit=$((bit + 1))
    done
}

# bias settle at the first point, with the ring's draw near 5 ghz in place of the ring, whose step
# would make it long
# it starts from zero on a supply ramp, as the bias starts in the IP: its operating point fails
# gmin stepping at ss
hold=1
supply="pwl(0 0 1n {vdd})"
{
    echo "ring bench, bias settle"
    deck_core
    echo "rring vring 0 {100*res_scale}"
    echo ".control"
    echo "set filetype=ascii"
    echo "tran 4p ${settle}n $(awk -v s="$settle" 'BEGIN { print s - 0.05 }')n 4p uic"
    echo "write settle.raw"
    echo ".endc"
    echo ".end"
} > settle.sp
run_spice settle.sp
hold=
supply="{vdd}"
# every node but the stand-in's and the devices' own internal nodes
awk -f "$root/benches/loop/state.awk" settle.raw | grep -Ev '^\.ic v\(vring\)|#' > settle.ic ||
    { echo "no settled state in settle.raw" >&2; exit 1; }
# the filtered base gate against its diode, and the start-up bypass, at the end of the settle
awk -F'[=)]' '$1 == ".ic v(xtail.gate" { gate = $3 } $1 == ".ic v(ibias_tail_in" { diode = $3 }
    $1 == ".ic v(xtail.start" { start = $3 }
    END {
        if (gate == "" || diode == "" || start == "") { print "no tail gate in settle.ic" > "/dev/stderr"; exit 1 }
        printf "tail_gate_offset_mv = %.3f\ntail_start_v = %.4f\n", (gate - diode) * 1e3, start
    }' settle.ic || exit 1

# ring, buffers and the divider's estimated input
ring_block() {
    cat <<RING
xring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0
+ bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vddr 0 ring

* buffers on their own supply, quadrature outputs into the clock tree
vddb vddb 0 ${ring_supply:-{vdd\}}
xo0 p0 ck0 vddb 0 obuf
xo45 p45 ck45 vddb 0 obuf
xo90 p90 ck90 vddb 0 obuf
xo135 p135 ck135 vddb 0 obuf
xo180 p180 ck180 vddb 0 obuf
xo225 p225 ck225 vddb 0 obuf
xo270 p270 ck270 vddb 0 obuf
xo315 p315 ck315 vddb 0 obuf
ct0 ck0 0 {10f*cap_scale}
ct90 ck90 0 {10f*cap_scale}
ct180 ck180 0 {10f*cap_scale}
ct270 ck270 0 {10f*cap_scale}

* divider input estimated as a kit inverter and 0.5 ff, the same dummy on p135 p225 p315
* a bare two-fin inverter here stops the transient with a timestep too small, the kit cell does not
RING
    for node in 45 135 225 315; do
        echo "xd$node 0 vdd ck$node dv$node INVx1_ASAP7_75t_R"
        echo "cd$node ck$node 0 {0.5f*cap_scale}"
    done
}

# band ends, gain points and the band change, in one transient from the settled state
{
    echo "ring bench, band ends"
    deck_core
    ring_block
    echo
    echo ".include settle.ic"
    echo ".ic v(p0)=0 v(p180)={vdd/2}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    # no uic: the bias's gate capacitors would start with their internal nodes at zero, which .ic
    # cannot reach, and kick the mirror gates; the operating point holds the .ic nodes instead
    echo "tran $step ${stop}n 0 $step"
    echo "$schedule" | awk -v vdd="$vdd" '{
        from = t + $6; to = t + $5; t += $5
        printf "meas tran ir_%s avg i(vddr) from=%.3fn to=%.3fn\n", $1, from, to
        printf "meas tran ib_%s avg i(vddb) from=%.3fn to=%.3fn\n", $1, from, to
        printf "meas tran vp_%s avg v(vprop) from=%.3fn to=%.3fn\n", $1, from, to
        printf "let word_%s = 0\n", $1
        for (bit = 0; bit < 10; bit++)
            printf "meas tran c%d_%s find v(code%d) at=%.3fn\nlet word_%s = word_%s + %d * (c%d_%s gt %g)\n", bit, $1, bit, from, $1, $1, 2 ^ bit, bit, $1, vdd / 2
        printf "let band_%s = 7\n", $1
        for (bit = 0; bit < 7; bit++)
            printf "meas tran s%d_%s find v(band%d) at=%.3fn\nlet band_%s = band_%s - (s%d_%s gt %g)\n", bit, $1, bit, from, $1, $1, bit, $1, vdd / 2
        printf "echo \"point %s %.3f %.3f $&ir_%s $&ib_%s $&vp_%s $&word_%s $&band_%s\"\n", $1, from, to, $1, $1, $1, $1, $1
    }'
    # ring supply and current in band 4 at word 512 and rest, the tail noise bench's operating point
    echo "meas tran vring_op avg v(vring) from=$(awk -v t="$runts_start" 'BEGIN { print t + 1.6 }')n to=$(awk -v t="$runts_start" 'BEGIN { print t + 2.2 }')n"
    echo "meas tran iring_op avg i(vddr) from=$(awk -v t="$runts_start" 'BEGIN { print t + 1.6 }')n to=$(awk -v t="$runts_start" 'BEGIN { print t + 2.2 }')n"
    echo "echo \"operating $&vring_op $&iring_op\""
    echo "meas tran itail avg i(vstail) from=0.4n to=${stop}n"
    echo "meas tran idacbias avg i(vsdac) from=0.4n to=${stop}n"
    echo "meas tran rest avg v(vrest) from=0.4n to=${stop}n"
    echo "meas tran low avg v(vlow) from=0.4n to=${stop}n"
    echo "echo \"applied $&itail $&idacbias $&rest $&low\""
    echo "wrdata ring.txt v(ck0) v(ck90) v(ck180) v(ck270)"
    echo ".endc"
    echo ".end"
} > ring.sp
run_spice ring.sp

if [ ! -x "$meas" ]; then
    echo "no $meas, build it with make meas" >&2
    exit 1
fi

# frequency of every window from the edges of ck0
grep '^point ' ring.log > points.txt
[ "$(wc -l < points.txt)" -eq "$(echo "$schedule" | wc -l)" ] || { echo "missing points in ring.log" >&2; exit 1; }
while read -r tag name from to rest; do
    f=$("$meas" freq --column ck0 --level "$half" --from "${from}e-9" --to "${to}e-9" ring.txt | awk '$1 == "freq_ghz" { print $3 }')
    [ -n "$f" ] || { echo "no frequency in window $name" >&2; exit 1; }
    echo "$name $f $rest"
done < points.txt > freq.txt
grep '^applied ' ring.log > applied.txt || { echo "no applied bias in ring.log" >&2; exit 1; }
grep '^operating ' ring.log | awk '{ printf "vring_b4_w512_v = %.4f\niring_b4_w512_ma = %.4f\n", $2, -$3 * 1e3 }'


awk -v refband=$refband -v full=$full -v vdd="$vdd" '
    function abs(x) { return x < 0 ? -x : x }
    FILENAME ~ /applied/ { itail = abs($2); idac = abs($3); rest = $4; low = $5; next }
    {
        f[$1] = $2; ir[$1] = $3; ib[$1] = $4; vp[$1] = $5; word[$1] = $6; band[$1] = $7
        if ($2 !~ /^[0-9.eE+-]+$/ || $2 <= 0) { print "bad frequency in " $1 > "/dev/stderr"; bad = 1 }
    }
    END {
        if (bad || !(itail > 0)) exit 1
        for (b = 0; b < 8; b++) for (e = 0; e < 2; e++) {
            k = "b" b "_" (e ? "top" : "bottom")
            if (!(k in f)) { print "missing " k > "/dev/stderr"; exit 1 }
            if (band[k] != b || word[k] != (e ? full : 0)) {
                print "point " k " ran at band " band[k] " word " word[k] > "/dev/stderr"; exit 1
            }
        }
        printf "ibias_tail_ua = %.4f\n", itail * 1e6
        printf "ibias_dac_ua = %.4f\n", idac * 1e6
        printf "vrest_v = %.4f\n", rest
        printf "vlow_v = %.4f\n", low
        printf "fmin_ghz = %.4f\n", f["b0_bottom"]
        printf "fmax_ghz = %.4f\n", f["b7_top"]
        worst = 100
        for (b = 0; b < 7; b++) {
            lo = f["b" b+1 "_bottom"]; hi = f["b" b "_top"]
            span = f["b" b "_top"] - f["b" b "_bottom"]
            next_span = f["b" b+1 "_top"] - f["b" b+1 "_bottom"]
            if (next_span > span) span = next_span
            o = 100 * (hi - lo) / span
            if (o < worst) worst = o
        }
        printf "overlap_pct = %.2f\n", worst
        for (b = 0; b < 8; b++) {
            k = "b" b "_bottom"
            printf "f_bottom_b%d_ghz = %.4f\nvprop_bottom_b%d_v = %.4f\nword_bottom_b%d = %d\n", b, f[k], b, vp[k], b, word[k]
            k = "b" b "_top"
            printf "f_top_b%d_ghz = %.4f\nvprop_top_b%d_v = %.4f\nword_top_b%d = %d\n", b, f[k], b, vp[k], b, word[k]
        }
        r = "b" refband "_"
        if (word[r "rest"] != 0 || word[r "fulllow"] != full) { print "gain points ran at the wrong word" > "/dev/stderr"; exit 1 }
        printf "kvco_rel_word0 = %.4f\n", (f[r "rest"] - f[r "bottom"]) / f[r "rest"] / (vp[r "rest"] - vp[r "bottom"])
        printf "kvco_rel_wordfull = %.4f\n", (f[r "top"] - f[r "fulllow"]) / f[r "top"] / (vp[r "top"] - vp[r "fulllow"])
        printf "idac_gain_rel = %.4f\n", (f[r "top"] - f[r "rest"]) / f[r "rest"]
        best = ""
        for (k in f) {
            d = f[k] - 5; if (d < 0) d = -d
            if (best == "" || d < bestd) { best = k; bestd = d }
        }
        printf "ring_power_mw = %.3f\n", -(ir[best] + ib[best]) * vdd * 1e3
        printf "buffer_power_mw = %.3f\n", -ib[best] * vdd * 1e3
    }' applied.txt freq.txt || exit 1

# band change for runts, band 3 to 4 and back at word 512
low=$(awk -v v="$vdd" 'BEGIN { print 0.3 * v }')
high=$(awk -v v="$vdd" 'BEGIN { print 0.7 * v }')
"$meas" runts --low "$low" --high "$high" --min-freq 2e9 --from "$(awk -v t="$runts_start" 'BEGIN { print (t + 0.4) * 1e-9 }')" ring.txt |
    grep '^runt_pulses = ' || exit 1

# supply pushing at the settled bias: band 4, word 512, vprop at rest, the tail, ring and buffers at
# 10 mv either side of the supply, with vprop and vmid moved by half the step as their dividers do
# at dc; the bias block keeps its supply and state
fixed="4 512 rest"
for side in low high; do
    case $side in
        low) step_v=-0.01 ;;
        high) step_v=0.01 ;;
    esac
    ring_supply=$(awk -v v="$vdd" -v d="$step_v" 'BEGIN { print v + d }')
    prop_shift=$(awk -v d="$step_v" 'BEGIN { print d / 2 }')
    {
        echo "ring bench, supply pushing $side"
        deck_core
        ring_block
        echo
        grep -Ev '^\.ic v\(xtail\.(vmid|vtap)\)' settle.ic
        echo ".ic v(xtail.vmid)=$(awk -v v="$ring_supply" 'BEGIN { print v / 2 }')"
        echo ".ic v(p0)=0 v(p180)={vdd/2}"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran $step 5n 0 $step"
        echo "meas tran supply avg v(vddr) from=2n to=5n"
        echo "meas tran mid avg v(xtail.vmid) from=2n to=5n"
        echo "meas tran prop avg v(vprop) from=2n to=5n"
        echo "echo \"pushing $&supply $&mid $&prop\""
        echo "wrdata push_$side.txt v(ck0)"
        echo ".endc"
        echo ".end"
    } > "push_$side.sp"
    run_spice "push_$side.sp"
    grep '^pushing ' "push_$side.log" > "applied_$side.txt" || { echo "no applied supply in push_$side.log" >&2; exit 1; }
    "$meas" freq --column ck0 --level "$(awk -v v="$ring_supply" 'BEGIN { print v / 2 }')" --from 2e-9 --to 5e-9 "push_$side.txt" |
        awk '$1 == "freq_ghz" { print $3 }' > "freq_$side.txt"
    [ -s "freq_$side.txt" ] || { echo "no frequency in the pushing run at the $side supply" >&2; exit 1; }
done
paste applied_low.txt freq_low.txt applied_high.txt freq_high.txt | awk '{
    printf "push_supply_low_v = %.4f\npush_vmid_low_v = %.4f\npush_vprop_low_v = %.4f\npush_f_low_ghz = %.5f\n", $2, $3, $4, $5
    printf "push_supply_high_v = %.4f\npush_vmid_high_v = %.4f\npush_vprop_high_v = %.4f\npush_f_high_ghz = %.5f\n", $7, $8, $9, $10
    f = ($5 + $10) / 2
    printf "supply_pushing_dc_pct_per_v = %.2f\n", 100 * ($10 - $5) / f / ($7 - $2)
}'

# step floor: band 4, word 512, vprop at rest, open loop on the bias block's currents held, 32 ns at
# the closed loop's 3 ps step after 2 ns to settle, read as the loop bench reads its cycles in lock
floor_band=4
floor_word=512
floor_from=2
floor_to=34
{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/spice/ring.sp\""
    awk '{ printf ".param i_tail=%s i_dac=%s v_rest=%s\n", $2, $3, $4 }' applied.txt
    echo ".param tstep=3p tstop=${floor_to}n tfrom=${floor_from}n"
    awk -v band=$floor_band -v word=$floor_word 'BEGIN {
        for (bit = 0; bit < 10; bit++) printf ".param bit%d=%d\n", bit, int(word / 2 ^ bit) % 2
        for (bit = 0; bit < 7; bit++) printf ".param sel%d=%d\n", bit, bit < 7 - band
        # the band capacitors switched out float at dc, so the operating point holds their plates at zero
        split("0 45 90 135 180 225 270 315", node, " ")
        for (k = 1; k <= 8; k++) for (bit = 7 - band; bit < 7; bit++) printf ".ic v(xring.xc%sb%d.top)=0\n", node[k], bit
    }'
} > setup.sp
cp "$root/benches/ring/floor.sp" .
run_spice floor.sp
floor_cpu=$cpu
grep '^floor ' floor.log | awk -v band=$floor_band -v word=$floor_word '
    {
        found = 1
        if ($2 + 0 != band || $3 + 0 != word) { print "floor deck ran at band " $2 " word " $3 > "/dev/stderr"; exit 1 }
        printf "floor_band = %d\nfloor_word = %d\nfloor_vprop_v = %.4f\n", $2, $3, $4
    }
    END { if (!found) { print "nothing applied in floor.log" > "/dev/stderr"; exit 1 } }' || exit 1
"$meas" freq --column ck0 --level "$half" --from "${floor_from}e-9" --to "${floor_to}e-9" floor.txt |
    awk '$1 == "freq_ghz" { print "floor_freq_ghz = " $3; found = 1 } END { exit !found }' || exit 1
"$meas" period-jitter --columns ck0,ck90,ck180,ck270 --level "$half" --from "${floor_from}e-9" --to "${floor_to}e-9" floor.txt |
    awk '$1 == "period_jitter_pp_ps" { print "period_jitter_floor_ps = " $3; found = 1 } END { exit !found }' || exit 1
"$meas" spur --column ck0 --level "$half" --fref 250e6 --from "${floor_from}e-9" --to "${floor_to}e-9" floor.txt |
    awk '$1 == "ref_spur_dbc" { print "ref_spur_floor_dbc = " $3; found = 1 } END { exit !found }' || exit 1
echo "floor_cpu_s = $floor_cpu"
