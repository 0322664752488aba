# the whole closed loop on transistors at one corner: preset from its own ring sweep, a 30 ps phase error
# at the first comparison, then the settling; longer than 30 minutes a corner, so it is a make target
. benches/common.sh
setup_run

ratio=${LOOP_RATIO:-4}
error_ps=${LOOP_ERROR_PS:--30}
cycles=${LOOP_CYCLES:-30}
points=${LOOP_POINTS:-50}
. "$root/benches/loop/deck.sh"
step=$(awk -v f="$target" -v p="$points" 'BEGIN { s = 1e3 / (f * p); if (s > 4) s = 4; printf "%.3gp", s }')

settle_bias
# cost of the whole transistor deck: two reference cycles, parked, band 4 at word 512, at 50 and 200
# points a ring cycle; nothing else runs in this mode
if [ "${LOOP_COST:-0}" = 1 ]; then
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
    exit 0
fi

preset_sweep
printf '%05x\n%05x\n%05x\n%05x\nf0000\n' $((0x20000 | 0x0258)) $((0x10000 | band)) $((0x40000 | 0x8000 | word)) \
    $((0x00000 | (2 << 4) | ratio)) > cosim.hex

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
    echo "wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(lock) v(cal_fail)"
    echo ".endc"
    echo ".end"
} > loop.sp
run_spice loop.sp
from=$(awk -v t="$tfb" 'BEGIN { print t - 5e-9 }')
"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$half" --from "$from" loop.txt || exit 1
echo "preset_band = $band"
echo "preset_word = $word"
