# closed loop on transistors: preset from its own ring sweep, a 30 ps phase error, settle, lock figures
. benches/common.sh
setup_run

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
ratio=${LOOP_RATIO:-4}
n=$((16 + ratio))
target=$(awk -v n="$n" 'BEGIN { printf "%.9g", n * 0.25 }')
error_ps=${LOOP_ERROR_PS:--30}
cycles=${LOOP_CYCLES:-60}
points=${LOOP_POINTS:-50}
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
    echo ".options method=trap klu"
    echo "vdd vdd 0 {vdd}"
    echo "vref refsrc 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)"
    echo "rref refsrc ref_in 100"
}

# state table of the behavioural divider: half a division of warm-up after reset, then n states a division
awk -v n="$n" 'BEGIN {
    h = int(n / 2)
    for (s = 0; s < h; s++) for (i = 0; i < 2; i++) print s, "0s", i, "->", s + 1
    for (c = 0; c < n; c++) for (i = 0; i < 2; i++) print h + c, (c >= n - h ? "1s" : "0s"), i, "->", (c == n - 1 ? h : h + c + 1)
}' > div_state.txt

dut_ports="ref_in ck0 ck90 ck180 ck270 ref_l fb_l late_l band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 ratio_n2 ratio_n1 ratio_n0 cp_en_n cp_boost_n park_n div_rst_n vdd 0"
loads="cck0 ck0 0 10f
cck90 ck90 0 10f
cck180 ck180 0 10f
cck270 ck270 0 10f"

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

cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# LOOP_REUSE=1 keeps an earlier settle and preset in this folder (design iterations only)
if [ "${LOOP_REUSE:-0}" = 1 ] && [ -f bias.ic ] && [ -f preset ]; then
    read band word < preset
else
# bias settle: the whole IP parked, its state kept for the sweep and the loop
settle=${LOOP_SETTLE_NS:-120}
{
    deck_head "iliq loop bench, bias settle"
    window_sources 0 "$settle" 4:512
    echo "xdut $dut_ports iliq"
    echo "$loads"
    echo ".control"
    echo "set filetype=ascii"
    echo "tran 10p ${settle}n $(awk -v s="$settle" 'BEGIN { print s - 0.05 }')n 10p"
    echo "write settle.raw"
    echo ".endc"
    echo ".end"
} > settle.sp
run_spice settle.sp
awk -v keep="" -f "$root/benches/loop/state.awk" settle.raw | grep -E '^\.ic v\((xdut\.xbias\.|xdut\.ibias_|xdut\.vrest|xdut\.vlow|xdut\.vprop)' > bias.ic ||
    { echo "no bias state in settle.raw" >&2; exit 1; }

# ring sweep: every band at word 0 and full word with vprop at vrest
sweep() {
    name=$1; shift
    {
        deck_head "iliq loop bench, $name"
        window_sources 0 2.5 "$@"
        echo "xdut $dut_ports iliq"
        echo "$loads"
        echo ".include bias.ic"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 4p $(awk -v c="$#" 'BEGIN { print c * 2.5 }')n 0 4p"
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
echo "$band $word" > preset
fi

# register writes after reset: ratio with band-override, the band, the preload word
printf '%05x\n%05x\n%05x\nf0000\n' $((0x00000 | (2 << 4) | ratio)) $((0x10000 | band)) $((0x40000 | 0x8000 | word)) > cosim.hex

# closed loop in two runs of one deck: the first stops at the first feedback edge after the
# close, the second stops at the close and moves the next reference edge to land error_ps
# from that feedback edge at the pfd, then runs on to settle
tstop=$(awk -v c="$cycles" 'BEGIN { print 120 + 4 * c }')
step=$(awk -v f="$target" -v p="$points" 'BEGIN { printf "%.3gp", 1e3 / (f * p) }')
loop_deck() {
    deck_head "iliq loop bench, closed loop"
    echo "xdut $dut_ports iliq"
    echo "$loads"
    echo ".include bias.ic"
    echo "vrst rst_a 0 pwl(0 0 2n 0 2.02n {vdd})"
    echo "abin [rst_a ref_l fb_l late_l] [d_rst d_ref_l d_fb_l d_late_l] tologic"
    echo ".model tologic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p"
    echo "actrl [d_rst ~d_ref_l ~d_fb_l ~d_late_l] [d_band_n6 d_band_n5 d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_ratio_n2 d_ratio_n1 d_ratio_n0 d_cp_en_n d_cp_boost_n d_park_n d_div_rst_n d_lock d_lol d_cal_fail] logic"
    echo ".model logic d_cosim simulation=\"./iliq_cosim.so\""
    echo "about [d_band_n6 d_band_n5 d_band_n4 d_band_n3 d_band_n2 d_band_n1 d_band_n0 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_ratio_n2 d_ratio_n1 d_ratio_n0 d_cp_en_n d_cp_boost_n d_park_n d_div_rst_n d_lock d_lol d_cal_fail] [band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 ratio_n2 ratio_n1 ratio_n0 cp_en_n cp_boost_n park_n div_rst_n lock lol cal_fail] fromlogic"
    echo ".model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p"
    echo "bclosed closed 0 v = u(time - 10n) * u($half - v(cp_en_n))"
    echo "bfbclosed fb_closed 0 v = v(closed) * v(xdut.fb)"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save refsrc xdut.ref xdut.fb xdut.divclk xdut.vprop lock lol cal_fail cp_en_n cp_boost_n closed fb_closed"
}

{
    loop_deck
    echo "stop when v(fb_closed) > $half"
    echo "tran $step ${tstop}n 0 $step"
    echo "meas tran tfb when v(fb_closed)=$half rise=1"
    echo "meas tran tsrc when v(refsrc)=$half rise=1"
    echo "meas tran tbuf when v(xdut.ref)=$half rise=1"
    echo "echo first_fb \$&tfb ref_delay \$&tbuf \$&tsrc > first.txt"
    echo "quit"
    echo ".endc"
    echo ".end"
} > first.sp
run_spice first.sp
read -r _ tfb _ tbuf tsrc < first.txt || { echo "first.sp gave no first feedback edge" >&2; exit 1; }

{
    loop_deck
    echo "stop when v(closed) > 0.5"
    echo "tran $step ${tstop}n 0 $step"
    echo "let tnow = time[length(time) - 1]"
    echo "let k = floor((tnow - 1n) / 4n) + 1"
    echo "let delay = $tfb - ($error_ps * 1e-12) - ($tbuf - $tsrc) - 12.5p - k * 4n"
    echo "if abs(delay - 1n) > 1.5n"
    echo "  echo delay out of range"
    echo "  quit 1"
    echo "end"
    echo "alter @vref[pulse] = [ 0 $vdd \$&delay 25p 25p 1.975n 4n ]"
    echo "delete all"
    echo "resume"
    echo "wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(lock) v(cal_fail)"
    echo "print tnow delay"
    echo ".endc"
    echo ".end"
} > loop.sp
run_spice loop.sp

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
from=$(awk -v t="$tfb" 'BEGIN { print t - 5e-9 }')
"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$half" --from "$from" loop.txt > lock.fig || exit 1
cat lock.fig
echo "preset_band = $band"
echo "preset_word = $word"
awk -v s="$cpu_start" -v e="$cpu_end" -v c="$cycles" 'BEGIN { printf "cpu_s = %.1f\n", (e - s) / 100 }'
