# closed loop on transistors: preset from its own ring sweep, a 30 ps phase error, settle, lock figures
. benches/common.sh
setup_run

ratio=${LOOP_RATIO:-4}
error_ps=${LOOP_ERROR_PS:--30}
cycles=${LOOP_CYCLES:-60}
points=${LOOP_POINTS:-50}
tstop=$(awk -v c="$cycles" 'BEGIN { print 120 + 4 * c }')
. "$root/benches/loop/deck.sh"

cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# LOOP_REUSE=1 keeps an earlier settle and preset in this folder (design iterations only)
if [ "${LOOP_REUSE:-0}" = 1 ] && [ -f bias.ic ] && [ -f preset ]; then
    read band word < preset
else
settle_bias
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
echo "$band $word" > preset
fi

# register writes after reset: ratio with band-override, the band, the preload word
printf '%05x\n%05x\n%05x\nf0000\n' $((0x00000 | (2 << 4) | ratio)) $((0x10000 | band)) $((0x40000 | 0x8000 | word)) > cosim.hex

# cost of the whole transistor deck: five reference cycles, parked, at 50 and 200 points a ring cycle
if [ "${LOOP_COST:-0}" = 1 ]; then
    for density in 50 200; do
        cost_step=$(awk -v f="$target" -v p="$density" 'BEGIN { printf "%.3gp", 1e3 / (f * p) }')
        {
            deck_head "iliq loop bench, cost at $density points a ring cycle"
            window_sources 0 20 "$band:$word"
            echo "xdut $dut_ports iliq"
            echo "$loads"
            echo ".include bias.ic"
            echo ".control"
            echo "tran $cost_step 20n 0 $cost_step uic"
            echo "rusage totaltime"
            echo ".endc"
            echo ".end"
        } > "cost$density.sp"
        run_spice "cost$density.sp"
        awk -v d="$density" '/^Total analysis time/ && !done { done = 1; printf "cpu_per_ref_cycle_s_%d = %.2f\n", d, $NF / 5 }' "cost$density.log"
    done
    exit 0
fi

# closed loop in two runs of one deck. The first holds the reference low from the falling edge
# after the close, so that it can stop at the first feedback edge before any reference edge has
# reached the pfd. The second feeds the same reference up to the close
# and then places the next edge error_ps from that feedback edge at the pfd, and runs on.
step=$(awk -v f="$target" -v p="$points" 'BEGIN { s = 1e3 / (f * p); if (s > 4) s = 4; printf "%.3gp", s }')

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

# reference for the second run: nominal edges up to the close, then the moved edge and its period
awk -v closed="$tclose" -v fb="$tfb" -v buf="$tbuf" -v src="$tsrc" -v e="$error_ps" -v v="$vdd" -v stop="$tstop" 'BEGIN {
    period = 4e-9; edge = 25e-12; width = 1.975e-9
    moved = fb - e * 1e-12 - (buf - src) - edge / 2
    if (moved - closed < 2.1e-9 || moved - closed > 7.9e-9) { print "moved edge out of range" > "/dev/stderr"; exit 1 }
    printf "vref refsrc 0 pwl(0 0"
    for (t = 1e-9; t < closed + period / 2; t += period) {
        printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + edge, v, t + edge + width, v, t + 2 * edge + width
    }
    for (t = moved; t < stop * 1e-9; t += period) {
        printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + edge, v, t + edge + width, v, t + 2 * edge + width
    }
    print ")"
}' > reference.sp || exit 1

{
    loop_deck pwl
    echo "tran $step ${tstop}n 0 $step uic"
    echo "wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(lock) v(cal_fail)"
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
