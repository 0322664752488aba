# closed loop on transistors at one corner: the bias settled, band and word preset from the deck's own
# ring sweep, the logic in d_cosim closing the loop in band-override with that preset, and a phase error
# placed at the first comparison by delaying the whole reference train
. benches/common.sh
setup_run

ratio=${LOOP_RATIO:-4}
error_ps=${LOOP_ERROR_PS:--30}
cap=${LOOP_CAP_CYCLES:-40}
points=${LOOP_POINTS:-50}
. "$root/benches/loop/deck.sh"
# 3 ps at most: at ff a 4 ps step across the divider's swallow edges sends newton off, and every
# retry from there fails down to a 5e-24 s step
step=$(awk -v f="$target" -v p="$points" 'BEGIN { s = 1e3 / (f * p); if (s > 3) s = 3; printf "%.3gp", s }')

settle_bias

if [ "${LOOP_COST:-0}" = 1 ]; then
    loop_cost
    exit 0
fi

preset_sweep
echo "preset: band $band word $word for $target GHz" >&2

# gain with no bias wait (the bias starts settled), override band, dac preload, then band-override at the ratio
printf '%05x\n%05x\n%05x\n%05x\nf0000\n' $((0x20000 | 0x0258)) $((0x10000 | band)) $((0x40000 | 0x8000 | word)) \
    $((0x00000 | (2 << 4) | ratio)) > cosim.hex

# first run: the reference at its nominal phase, up to the first feedback edge after the close
delay=0
{
    loop_deck
    echo "save refsrc xdut.ref xdut.fb xdut.divclk xdut.div_rst cp_en_n closed fb_closed"
    echo "stop when v(fb_closed) > $half"
    echo "tran $step 80n 0 $step uic"
    echo "wrdata first.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.div_rst)"
    echo ".endc"
    echo ".end"
} > first.sp
run_spice first.sp
place=$(awk -f "$root/benches/loop/place.awk" -v error="$error_ps" -v level="$half" -v n="$n" first.txt) ||
    { echo "first.sp: no close or no first feedback edge" >&2; exit 1; }
read -r delay close first_error reachable margin <<EOF
$place
EOF
echo "first run: close at $close s, first error $first_error ps; reference delayed $delay s for $reachable ps, $margin ps from the divider's edge" >&2

# the bias again, with its reference delayed: a state settled at delay 0 holds the switched-capacitor
# phases a delay off, which slows the ring for about 15 ns and moves the first comparison by a quarter of the delay
settle_bias

# settling run: the same deck with the reference train delayed from t = 0. It pauses half a period after
# each reference edge from the eleventh after the lock window opens, and goes on while the last ten
# comparisons are not all under 10 ps with the right count, up to the cap of reference cycles after the close
from=$(awk -v t="$close" 'BEGIN { print t + 1e-9 }')
read -r first_check last_check tstop <<EOF
$(awk -v c="$close" -v f="$from" -v d="$delay" -v n="$cap" 'BEGIN {
    m = int((f - 1e-9 - d) / 4e-9) + 1
    first = 1e-9 + d + 4e-9 * (m + 10) + 2e-9
    last = first; while (last + 4e-9 <= c + 4e-9 * n) last += 4e-9
    printf "%.6e %.6e %.4fn\n", first, last, last * 1e9 + 0.5
}')
EOF
cat > held.sh <<EOF
"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio $n --level $half --from $from loop.txt > check.fig 2> check.err
awk '\$1 == "lock_error_ps" { e = \$3 } \$1 == "count_error" { c = \$3 }
    END { printf "*ng_script\\n.control\\nset held = %d\\n.endc\\n", (e != "" && e < 10 && c == 0) }' check.fig > held.sp
EOF
{
    loop_deck
    echo "save refsrc xdut.ref xdut.fb xdut.divclk xdut.vprop lock cal_fail $code_nodes"
    echo "set held = 0"
    echo "let check = $first_check"
    echo "stop when time > $first_check"
    echo "tran $step $tstop 0 $step uic"
    echo "while \$held < 1"
    echo "  wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(lock) v(cal_fail)"
    echo "  shell sh held.sh"
    echo "  source held.sp"
    echo "  let check = check + 4e-9"
    echo "  if \$held > 0 or check > $last_check"
    echo "    break"
    echo "  end"
    echo "  delete all"
    echo "  stop when time > \$&check"
    echo "  resume"
    echo "end"
    echo "wrdata codes.txt $(for node in $code_nodes; do printf 'v(%s) ' "$node"; done)"
    echo ".endc"
    echo ".end"
} > loop.sp
run_spice loop.sp

# what reached the gates: the band and word on the code lines 2 ns after the close
applied=$(awk -v t="$close" -v h="$half" 'NR > 1 && $1 >= t + 2e-9 {
        band = 7; for (c = 2; c <= 8; c++) if ($c > h) band--
        word = 0; for (c = 9; c <= 18; c++) word = word * 2 + ($c > h)
        print band, word; exit
    }' codes.txt)
read -r applied_band applied_word <<EOF
$applied
EOF
echo "applied at the close: band $applied_band word $applied_word" >&2
[ "$applied_band" = "$band" ] && [ "$applied_word" = "$word" ] ||
    { echo "the code lines carry band $applied_band word $applied_word, not the preset $band $word" >&2; exit 1; }

"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$half" --from "$from" loop.txt > lock.fig || exit 1
cat lock.fig

# a first comparison far from the placed error means the run did not start as the rows assume
awk -v aim="$error_ps" '$1 == "phase_error_first_ps" { seen = 1; d = $3 - aim; if (d < -20 || d > 20) bad = 1 }
    END { exit !(seen && !bad) }' lock.fig ||
    { echo "the first comparison is more than 20 ps from the placed $error_ps ps" >&2; exit 1; }
# cycles taken to hold ten, or a miss at the cap
cycles=$(awk -v c="$close" 'NR > 1 { t = $1 } END { printf "%d\n", (t - c) / 4e-9 }' loop.txt)
awk '$1 == "lock_error_ps" { e = $3 } $1 == "count_error" { k = $3 } END { exit !(e != "" && e < 10 && k == 0) }' lock.fig ||
    echo "no hold of ten cycles within the cap of $cap reference cycles after the close" >&2
echo "cycles_run = $cycles"
echo "cycles_cap = $cap"
echo "preset_band = $band"
echo "preset_word = $word"
echo "applied_word = $applied_word"
echo "reference_delay_ps = $(awk -v d="$delay" 'BEGIN { printf "%.1f", d * 1e12 }')"
