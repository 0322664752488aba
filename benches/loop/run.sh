# closed loop in the specification's two-run form, because the settling run on transistors alone takes
# longer than 30 minutes a corner: a settling run with the ring and divider behavioural, fitted here at
# the corner, and ten reference cycles on transistors alone, started in lock
. benches/common.sh
setup_run

ratio=${LOOP_RATIO:-4}
error_ps=${LOOP_ERROR_PS:--30}
cycles=${LOOP_CYCLES:-15}
points=${LOOP_POINTS:-50}
. "$root/benches/loop/deck.sh"
step=$(awk -v f="$target" -v p="$points" 'BEGIN { s = 1e3 / (f * p); if (s > 4) s = 4; printf "%.3gp", s }')

# LOOP_REUSE=1 keeps the settle and preset of an earlier run in this folder (design iterations only)
if [ "${LOOP_REUSE:-0}" = 1 ] && [ -f bias.ic ] && [ -f preset ]; then
    read -r band word < preset
else
    settle_bias
    preset_sweep
    echo "$band $word" > preset
fi

# tail current at word 0 and full word with vprop at vrest, into vring held where the fitted ring holds it
ring_hold=0.45
{
    deck_head "iliq loop bench, tail fit"
    echo ".param word=0"
    echo ".subckt tail_only ref_in vprop vring vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0"
    echo "xrefbuf ref_in ref vdd vss refbuf"
    echo "xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss bias"
    echo "xprop vprop vrest vlow vss vdd vss propnode"
    echo "xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd vss idac"
    echo "xtail vprop idac ibias_tail vring vdd vss tail"
    echo ".ends"
    echo "vhold vring 0 $ring_hold"
    for bit in 9 8 7 6 5 4 3 2 1 0; do echo "vcode$bit code$bit 0 {vdd*word}"; done
    echo "xdut ref_in vprop vring vdd 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 tail_only"
    sed 's/xdut\.vprop/vprop/' bias.ic
    echo ".control"
    for word in 0 1; do
        echo "alterparam word=$word"
        echo "reset"
        echo "tran 4p 12n 0 4p uic"
        echo "meas tran itail$word avg i(vhold) from=8n to=12n"
        echo "echo \$&itail$word > tail$word.txt"
    done
    echo ".endc"
    echo ".end"
} > tailfit.sp
run_spice tailfit.sp
read -r i_lo < tail0.txt && read -r i_hi < tail1.txt || { echo "no tail currents" >&2; exit 1; }
awk -v lo="$i_lo" -v hi="$i_hi" -v hold="$ring_hold" '
    { split($1, a, ":"); f[a[1], a[2]] = $2 }
    END {
        printf ".param ring_hold=%s ring_i_lo=%.9g ring_i_hi=%.9g\n", hold, lo, hi
        for (b = 0; b < 8; b++) printf ".param ring_f_lo%d=%.9g ring_f_hi%d=%.9g\n", b, f[b, 0] * 1e9, b, f[b, 1023] * 1e9
    }' sweep.freq > ring_fit.sp
printf '%05x\n%05x\n%05x\n%05x\nf0000\n' $((0x20000 | 0x0258)) $((0x10000 | band)) $((0x40000 | 0x8000 | word)) \
    $((0x00000 | (2 << 4) | ratio)) > cosim.hex

# settling run: the fitted ring and divider, every other block and the logic as in the product
oscillator=fitted
tstop=$(awk -v c="$cycles" 'BEGIN { print 60 + 4 * c }')
{
    loop_deck pulse
    echo "stop when v(closed) > 0.5"
    echo "tran $step ${tstop}n 0 $step uic"
    echo "meas tran tclose when v(refsrc)=$half rise=last"
    echo "delete all"
    echo "stop when v(refsrc) < $half"
    echo "resume"
    echo "let delay = time[length(time) - 1] + 4n"
    echo "alter @vref[pulse] = [ 0 $vdd \$&delay 25p 25p 1.975n 4n ]"
    echo "delete all"
    echo "stop when v(fb_closed) > $half"
    echo "resume"
    echo "meas tran tfb when v(fb_closed)=$half rise=1"
    echo "meas tran tsrc when v(refsrc)=$half rise=1"
    echo "meas tran tbuf when v(xdut.ref)=$half rise=1"
    echo "echo close \$&tclose first_fb \$&tfb ref_delay \$&tbuf \$&tsrc > first.txt"
    echo "quit"
    echo ".endc"
    echo ".end"
} > first.sp
run_spice first.sp
read -r _ tclose _ tfb _ tbuf tsrc < first.txt || { echo "first.sp gave no first feedback edge" >&2; exit 1; }
moved_reference "$tclose" "$tfb" "$tbuf" "$tsrc" "$tstop" > reference.sp || exit 1
{
    loop_deck pwl
    echo "tran $step ${tstop}n 0 $step uic"
    echo "wrdata settle.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(lock) v(cal_fail)"
    echo ".endc"
    echo ".end"
} > settling.sp
run_spice settling.sp
from=$(awk -v t="$tfb" 'BEGIN { print t - 5e-9 }')
"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$half" --from "$from" settle.txt > settling.fig || exit 1

# ten reference cycles on transistors alone, started in lock: the preset band and word, vprop at
# vrest, the divider released on its own, and a reference edge placed error_ps from its first edge
oscillator=transistors
release=3
inlock_deck() {
    deck_head "iliq loop bench, ten cycles on transistors" "$1"
    window_sources 0 100 "$band:$word" | grep -v '^v\(cp_en_n\|div_rst_n\) '
    echo "vdiv_rst_n div_rst_n 0 pwl(0 0 ${release}n 0 $(awk -v r="$release" 'BEGIN { print r + 0.02 }')n {vdd})"
    echo "$2"
    echo "xdut $dut_ports iliq"
    echo "$loads"
    echo "$kick"
    echo ".include bias.ic"
    echo "bfbrun fb_run 0 v = u(time - ${release}n) * v(xdut.fb)"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
}
{
    inlock_deck pulse "vcp_en_n cp_en_n 0 {vdd}"
    echo "stop when v(fb_run) > $half"
    echo "tran $step 20n 0 $step uic"
    echo "meas tran tfb when v(fb_run)=$half rise=1"
    echo "meas tran tsrc when v(refsrc)=$half rise=1"
    echo "meas tran tbuf when v(xdut.ref)=$half rise=1"
    echo "echo first_fb \$&tfb ref_delay \$&tbuf \$&tsrc > inlock_first.txt"
    echo "quit"
    echo ".endc"
    echo ".end"
} > inlock_first.sp
run_spice inlock_first.sp
read -r _ tfb1 _ tbuf1 tsrc1 < inlock_first.txt || { echo "inlock_first.sp gave no first feedback edge" >&2; exit 1; }
last=$(awk -v t="$tfb1" 'BEGIN { k = int((t - 2.5e-9 - 1e-9) / 4e-9); print 1e-9 + k * 4e-9 }')
enable=$(awk -v l="$last" 'BEGIN { printf "%.6e", l + 2.2e-9 }')
instop=$(awk -v t="$tfb1" 'BEGIN { printf "%.4f", (t + 11 * 4e-9) * 1e9 }')
moved_reference "$last" "$tfb1" "$tbuf1" "$tsrc1" "$instop" > reference.sp || exit 1
{
    inlock_deck pwl "vcp_en_n cp_en_n 0 pwl(0 {vdd} $enable {vdd} $(awk -v e="$enable" 'BEGIN { printf "%.6e", e + 20e-12 }') 0)"
    echo "tran $step ${instop}n 0 $step uic"
    echo "wrdata inlock.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk)"
    echo ".endc"
    echo ".end"
} > inlock.sp
run_spice inlock.sp
from=$(awk -v l="$last" 'BEGIN { print l - 0.5e-9 }')
"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$half" --from "$from" inlock.txt > inlock.fig || exit 1

# figures: the lock error from the settling run, count and sign from the run on transistors
awk '$1 == "lock_error_ps"' settling.fig
awk '$1 != "lock_error_ps" { print "settling_" $0 }' settling.fig
awk '$1 == "count_error" || $1 == "correction_sign"' inlock.fig
awk '$1 != "count_error" && $1 != "correction_sign" { print "transistors_" $0 }' inlock.fig
echo "preset_band = $band"
echo "preset_word = $word"
