# closed loop on transistors at one corner: the bias settled, band and word preset from the deck's own
# ring sweep, and the logic in d_cosim closing the loop once in band-override with that preset, with a phase
# error placed at its first comparison by moving the reference train. After the hold, 8 reference cycles
# with the boost off give the in-lock figures.
. benches/common.sh
setup_run

# processor time of every deck this bench ran, its own and the tables' beside it; times goes to a file
# because in a pipe it would run in a subshell, which has no children
bench_cpu() {
    times > cpu.txt
    awk 'NR == 2 {
        split($1, user, /[ms]/); split($2, kernel, /[ms]/)
        printf "bench_cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' cpu.txt
}

export ILIQ_SPICE_NICE=0
ratio=${LOOP_RATIO:-4}
error_ps=${LOOP_ERROR_PS:--30}
# the first hold must come by comparison hold_by, and the ten after it are judged; the in-lock window must
# end by comparison cap
hold_by=${LOOP_HOLD_BY:-40}
cap=$((hold_by + 18))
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

# the model's tables at this corner, measured again in a folder of their own beside the loop run, for
# model_agreement
mkdir -p tables
( cd "$root" && SIGNOFF_DIR="$SIGNOFF_DIR/tables" && ILIQ_SPICE_NICE=10 && . benches/model/tables.sh ) > tables/tables.log 2>&1 &
tables_job=$!
trap 'pkill -P $tables_job 2>/dev/null; kill $tables_job 2>/dev/null; bench_cpu' EXIT

preset_sweep
echo "preset: band $band word $word for $target GHz" >&2

# registers: gain with no bias wait (the bias starts settled), override band, dac preload and band-override at
# the ratio. The close parks vprop for a cycle, applies the preset and releases the divider two reference
# edges on.
control=$(( (2 << 4) | ratio ))
printf '%05x\n' $((0x20000 | 0x0958)) $((0x10000 | band)) $((0x40000 | 0x8000 | word)) $control $((0xf0000)) > cosim.hex

# one run. The reference's edges take 25 ps as in the block benches, except from 17 ns to the placed edge,
# where they take 5 ps: from a 25 ps edge the reference reached the pfd 27 to 34 ps after its source began to
# rise, too late to follow a feedback edge by 30 ps, and at ff every run with faster edges throughout stopped
# on "timestep too small" (doc/notes/loop-single-close.md). Each change keeps the source's half-level
# crossing or, after the placed edge, the pfd's. The run pauses at the release, again in the reference's low
# half after it, where the train is delayed by 0.5 ns so that its next edge comes after the first feedback
# edge, and then at that edge, where the train is moved so that the reference reaches the pfd error_ps after
# it. From the twentieth comparison, the first that can end the ten after a hold, it pauses half a period
# after each reference edge, and stops once the ten comparisons after the first hold of ten (under 10 ps, the
# count exact) and the in-lock window are in, at comparison hold_by when no hold has come by then, or at
# comparison cap when the window has not ended by then.
ripple_mv=${LOOP_RIPPLE_MV:-0}
tstop=$(awk -v n="$cap" 'BEGIN { printf "%dn", 60 + 4 * n }')
code_vectors=$(for node in $code_nodes; do printf 'v(%s) ' "$node"; done)
rm -f place.fig place.sp restore.sp from.txt stop.sp
{
    loop_deck
    echo "save refsrc closed fb_closed xdut.ref xdut.fb xdut.divclk xdut.vprop xdut.vrest xdut.xtail.gate xdut.ibias_tail cp_boost_n late_l lock cal_fail ck0 ck90 ck180 ck270 vdd i(vip) $code_nodes"
    echo "set done = 0"
    echo "stop when time > 16n"
    echo "tran $step $tstop 0 $step uic"
    echo "alter @vref[pulse] = [ 0 $vdd 1.01e-9 5p 5p 1.995n 4n ]"
    echo "delete all"
    echo "stop when v(closed) > 0.5"
    echo "resume"
    echo "let release = time[length(time) - 1]"
    echo "let pause = 1e-9 + 4e-9 * floor((release - 1e-9) / 4e-9) + 3e-9"
    echo "delete all"
    echo "stop when time > \$&pause"
    echo "resume"
    echo "alter @vref[pulse] = [ 0 $vdd 1.51e-9 5p 5p 1.995n 4n ]"
    echo "delete all"
    echo "stop when v(fb_closed) > $half"
    echo "resume"
    echo "wrdata place.txt v(closed) v(refsrc) v(xdut.ref) v(xdut.fb) v(xdut.divclk)"
    echo "shell sh $root/benches/loop/place.sh $root $error_ps $half $cap $vdd"
    echo "source place.sp"
    echo "delete all"
    echo "stop when time > \$&restore"
    echo "resume"
    echo "source restore.sp"
    echo "delete all"
    echo "stop when time > \$&check"
    echo "resume"
    echo "while \$done < 1"
    echo "  wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(xdut.vrest) v(lock) v(cal_fail) v(cp_boost_n) v(late_l)"
    echo "  shell sh $root/benches/loop/stop.sh $root $meas $n $half $hold_by $cap"
    echo "  source stop.sp"
    echo "  let check = check + 4e-9"
    echo "  if \$done > 0 or check > last_check"
    echo "    break"
    echo "  end"
    echo "  delete all"
    echo "  stop when time > \$&check"
    echo "  resume"
    echo "end"
    echo "wrdata codes.txt $code_vectors"
    echo "wrdata gates.txt v(xdut.xtail.gate) v(xdut.ibias_tail)"
    echo "wrdata window.txt v(ck0) v(ck90) v(ck180) v(ck270) i(vip) v(vdd)"
    echo ".endc"
    echo ".end"
} > loop.sp
run_spice loop.sp
[ -s place.fig ] && [ -s from.txt ] || { echo "loop.sp: the close was not placed" >&2; exit 1; }
read -r delay natural slow fast slack ring_period close rise < place.fig
from=$(cat from.txt)
echo "close: released at $close s, first error $natural ps unplaced; the reference $slow ps from its source to the pfd with 25 ps edges and $fast ps with 5 ps edges, the placed edge rising $slack ps after the stop at the first feedback edge, the train then delayed to $delay s" >&2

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

"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$half" --from "$from" \
    --hold-by "$hold_by" loop.txt > lock.fig || exit 1
grep -q '^lock_error_ps ' lock.fig ||
    { echo "loop.sp ended before the ten comparisons after the hold, or before comparison $hold_by" >&2; cat lock.fig >&2; exit 1; }
cat lock.fig

# a first comparison far from the placed error means the run did not start as the rows assume
awk -v aim="$error_ps" '$1 == "phase_error_first_ps" { seen = 1; d = $3 - aim; if (d < -20 || d > 20) bad = 1 }
    END { exit !(seen && !bad) }' lock.fig ||
    { echo "the first comparison is more than 20 ps from the placed $error_ps ps" >&2; exit 1; }
cycles=$(awk -v c="$close" 'NR > 1 { t = $1 } END { printf "%d\n", (t - c) / 4e-9 }' loop.txt)
# what the logic drove and saw after the close: the pump's boost at each feedback edge (cp_boost_n low), and
# the bbpd's late flag at each falling reference edge, where the logic samples it
awk -v from="$from" -v h="$half" '
    NR == 1 {
        for (k = 1; k <= NF; k++) column[$k] = k
        if (!("v(cp_boost_n)" in column) || !("v(late_l)" in column)) { missing = 1; exit 1 }
        next
    }
    {
        ref = $column["v(xdut.ref)"] > h; fb = $column["v(xdut.fb)"] > h
        if ($1 > from && fb && !last_fb && boosting) {
            if ($column["v(cp_boost_n)"] < h) boosted++; else boosting = 0
        }
        if ($1 > from && !ref && last_ref && n < 20) { late = late " " ($column["v(late_l)"] < h ? 1 : 0); n++ }
        last_ref = ref; last_fb = fb
    }
    BEGIN { boosting = 1 }
    END {
        if (missing) { print "loop.txt has no cp_boost_n or late_l column" > "/dev/stderr"; exit 1 }
        printf "transistors: pump boosted for the first %d comparisons of the close; late at the falling reference edges:%s\n", boosted, late
    }' loop.txt >&2 || exit 1
awk '$1 == "hold_missed" && $3 != 0 { exit 1 }' lock.fig ||
    echo "no hold of ten comparisons by comparison $hold_by after the close: lock_error is the worst of all $cycles cycles run" >&2

# the model's response to the same placed error on the tables measured beside this run
if ! wait $tables_job; then
    echo "the tables for model_agreement failed:" >&2; tail -5 tables/tables.log >&2; exit 1
fi
sh "$root/benches/loop/agree.sh" "$root" "$meas" "$half" "$from" "$band" "$word" "$ratio" || exit 1

echo "cycles_run = $cycles"
echo "hold_deadline = $hold_by"
echo "preset_band = $band"
echo "preset_word = $word"
echo "applied_word = $applied_word"
echo "reference_shift_ps = $(awk -v d="$delay" 'BEGIN { printf "%.1f", (d - 1e-9) * 1e12 }')"
echo "natural_error_ps = $natural"
# the ring's frequency against the target over the ten divider clock periods before the release, where vprop
# is still coming back from its park, and vprop against vrest and the tail's filtered gate against its diode
# at the release; the dac's reference gate is its own diode in this iliq, so it has no figure here
awk -v p="$ring_period" -v f="$target" 'BEGIN { printf "ring_offset_ppm = %.0f\n", (1e3 / (p * f) - 1) * 1e6 }'
awk -v t="$close" 'NR > 1 && $1 >= t { printf "vprop_offset_mv = %.2f\n", ($5 - $6) * 1e3; exit }' loop.txt
awk -v t="$close" 'NR > 1 && $1 >= t { printf "tail_gate_offset_mv = %.3f\n", ($2 - $3) * 1e3; exit }' gates.txt

# the in-lock window: the iliq's outputs into their loads and its own supply current over 8 reference cycles
hold=$(awk '$1 == "hold_comparison" { print $3 }' lock.fig)
[ -n "$hold" ] || { echo "no hold, so no in-lock window and no in-lock figures" >&2; exit 1; }
window=$(awk -v from="$from" -v level="$half" -v hold="$hold" -v cap="$cap" -f "$root/benches/loop/window.awk" loop.txt) || exit 1
read -r status start end first_window boost_end locked <<EOF
$window
EOF
if [ "$status" != ready ]; then
    echo "no window of 8 reference cycles after the hold and the boost ends by comparison $cap: no in-lock figures" >&2
    exit 1
fi
# the spur takes the whole reference periods that ck0's edges span, so its edges run one ring period past the
# window's end, or they would span 7 periods and not 8
tail_end=$(awk -v b="$end" 'BEGIN { printf "%.6e", b + 0.3e-9 }')
awk -v a="$start" -v b="$tail_end" 'NR == 1 || ($1 >= a - 0.1e-9 && $1 <= b)' window.txt > window.cut && mv window.cut window.txt
echo "window: $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.3f to %.3f ns", a * 1e9, b * 1e9 }'), comparisons $first_window to $((first_window + 8)), the boost ended after comparison $boost_end, lock $locked" >&2
echo "window_start_ns = $(awk -v a="$start" 'BEGIN { printf "%.3f", a * 1e9 }')"
echo "window_first_comparison = $first_window"
echo "window_end_comparison = $((first_window + 8))"
echo "boost_end_comparison = $boost_end"
echo "window_lock = $locked"
awk 'NR > 1 { if (n++ == 0 || $7 > high) high = $7; if (n == 1 || $7 < low) low = $7 }
    END { printf "supply_ripple_mv = %.3f\n", (high - low) / 2 * 1e3 }' window.txt
"$meas" period-jitter --columns ck0,ck90,ck180,ck270 --level "$half" --from "$start" --to "$end" window.txt || exit 1
"$meas" spur --column ck0 --level "$half" --fref 250e6 --from "$start" --to "$tail_end" window.txt || exit 1
"$meas" power --column "i(vip)" --vdd "$vdd" --from "$start" --to "$end" window.txt || exit 1
