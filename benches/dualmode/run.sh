# dual-mode tuning on transistors: reset, the band search and the close at N = 16 + ratio, then the first
# 100 reference cycles after the close
. benches/common.sh
setup_run

ratio=${LOOP_RATIO:-2}
points=${LOOP_POINTS:-50}
tstop=${DUALMODE_NS:-650}
. "$root/benches/loop/deck.sh"

settle_bias

# the bias wait shortened (the bias starts settled), then the ratio in normal mode: the logic parks,
# races from band 7 down and closes
printf '%05x\n%05x\nf0000\n' $((0x20000 | 0x0958)) "$ratio" > cosim.hex

step=$(awk -v f="$target" -v p="$points" 'BEGIN { s = 1e3 / (f * p); if (s > 4) s = 4; printf "%.3gp", s }')
{
    loop_deck
    echo "save refsrc xdut.ref xdut.fb xdut.divclk xdut.vprop lock cal_fail cp_en_n cp_boost_n div_rst_n band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0"
    echo "tran $step ${tstop}n 0 $step uic"
    echo "wrdata dualmode.txt v(xdut.ref) v(xdut.fb) v(xdut.divclk) v(xdut.vprop) v(lock) v(cal_fail) v(cp_en_n) v(cp_boost_n) v(div_rst_n) v(band_n6) v(band_n5) v(band_n4) v(band_n3) v(band_n2) v(band_n1) v(band_n0)"
    echo ".endc"
    echo ".end"
} > dualmode.sp
run_spice dualmode.sp

# races: the band lines at each release of the divider, and whether the next release came with a lower band
awk -v h="$half" 'NR > 1 {
    rst = $10 < h
    band = 0; for (c = 11; c <= 17; c++) if ($c < h) band++
    band = 7 - band
    shut = $8 < h
    if (NR > 2 && prev_rst && !rst && !shut) { races++; printf "race %d: band %d released at %.3f ns\n", races, band, $1 * 1e9 }
    if (NR > 2 && !prev_shut && shut) { printf "close: band %d at %.3f ns\n", band, $1 * 1e9; closed = $1 }
    prev_rst = rst; prev_shut = shut
}
END { if (!closed) { print "no close" > "/dev/stderr"; exit 1 } ; printf "close_ns %.6f\n", closed * 1e9 > "close.txt" }' dualmode.txt > races.txt || exit 1
cat races.txt >&2
close=$(awk '{ print $2 * 1e-9 }' close.txt)

"$meas" phase-trace --ref "v(xdut.ref)" --fb "v(xdut.fb)" --level "$half" --from "$close" dualmode.txt > trace.txt || exit 1
head -100 trace.txt > first100.txt
echo "reference cycles after the close in this run: $(wc -l < trace.txt)" >&2
echo "races = $(grep -c '^race' races.txt)"
echo "band_kept = $(awk '/^close/ { print $3 }' races.txt | head -1 | tr -d :)"
awk '/^close/ { sub(/ ns/, ""); print "close_ns = " $NF; exit }' races.txt
awk -F' = ' '{ v = $2 < 0 ? -$2 : $2; if (NR > 90 && v > worst) worst = v } END { printf "last_ten_of_first_100_worst_ps = %.2f\n", worst }' first100.txt
