. benches/common.sh
setup_run

# band 4 at word 512 with vprop at rest: ring supply and bias current from the ring bench at each
# corner (vring_b4_w512_v and ibias_tail_ua of runs h-tail-tt-6, h-tail-ss-6 and h-tail-ff-6)
case $SIGNOFF_CORNER in
    tt) vring=0.4063; ibias=9.990 ;;
    ss) vring=0.4306; ibias=11.353 ;;
    ff) vring=0.3773; ibias=8.227 ;;
    *) echo "no operating point for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
word=512

{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param vring=$vring ibias=${ibias}u vprop={vdd/2} ripple=1m"
    awk -v word=$word 'BEGIN {
        printf ".param"
        for (bit = 9; bit >= 0; bit--) printf " code%d=%d", bit, int(word / 2 ^ bit) % 2
        print ""
    }'
} > setup.sp
cp "$root/benches/tailnoise/tailnoise.sp" .
run_spice tailnoise.sp

grep '^applied ' tailnoise.log > applied.txt || { echo "no operating point in tailnoise.log" >&2; exit 1; }
grep '^ripple ' tailnoise.log > ripple.txt || { echo "no ripple in tailnoise.log" >&2; exit 1; }
[ -s spectrum.txt ] && [ -s shares.txt ] || { echo "no noise output" >&2; exit 1; }

# relative density 10 log10(s_i / i^2), and the shares at 5 mhz by where each source sits
awk '
    function db(x) { return 10 * log(x) / log(10) }
    FILENAME == "applied.txt" {
        supply = $2; vring = $3; vprop = $4; ibias = $5; word = $6; iring = $7; drop = $8; start = $9
        next
    }
    FILENAME == "ripple.txt" { mid = $2; ring = $3; next }
    FILENAME == "spectrum.txt" { f[++n] = $1; s[n] = $2 * $2; next }
    FNR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next }
    {
        for (i = 1; i <= NF; i++) {
            k = name[i]
            if (k == "onoise_spectrum") total5 = $i * $i
            if (k !~ /^onoise_/ || k == "onoise_spectrum") continue
            if (k ~ /_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$/) continue
            sub(/^onoise_/, "", k)
            if (k ~ /\.xtail\./) { tail += $i * $i; dev[k] = $i * $i }
            else if (k ~ /\.xidac\./) dac += $i * $i
            else { bias += $i * $i; copy[k] = $i * $i }
        }
    }
    END {
        if (!(iring > 0) || n < 2 || !(total5 > 0)) { print "incomplete noise run" > "/dev/stderr"; exit 1 }
        i2 = iring * iring
        printf "vdd_v = %.4f\nvring_v = %.4f\nvprop_v = %.4f\nibias_tail_ua = %.3f\nword = %d\niring_ma = %.4f\n", supply, vring, vprop, ibias * 1e6, word, iring * 1e3
        printf "gate_drop_mv = %.3f\n", drop * 1e3
        if (start > supply / 2) { print "start-up bypass on at the operating point" > "/dev/stderr"; exit 1 }
        for (j = 1; j <= n; j++) {
            if (f[j] > 0.999e6 && f[j] < 1.001e6) r1 = s[j] / i2
            if (f[j] > 0.999e7 && f[j] < 1.001e7) r10 = s[j] / i2
        }
        if (!(r1 > 0) || !(r10 > 0)) { print "spectrum misses 1 or 10 mhz" > "/dev/stderr"; exit 1 }
        printf "rel_noise_1mhz_dbhz = %.2f\nrel_noise_5mhz_dbhz = %.2f\nrel_noise_10mhz_dbhz = %.2f\n", db(r1), db(total5 / i2), db(r10)
        printf "tail_share_5mhz_dbhz = %.2f\ndac_share_5mhz_dbhz = %.2f\nbias_share_5mhz_dbhz = %.2f\n", db(tail / i2), db(dac / i2), db(bias / i2)
        for (k in dev) if (dev[k] / i2 > 1e-17) {
            d = k; sub(/^.*\.xtail\./, "", d)
            printf "tail_%s_5mhz_dbhz = %.2f\n", d, db(dev[k] / i2)
        }
        for (k in copy) if (copy[k] / i2 > 1e-17) printf "bias_%s_5mhz_dbhz = %.2f\n", k, db(copy[k] / i2)
        printf "vmid_ripple_250mhz_uv_per_mv = %.3f\n", mid * 1e6
        printf "iring_ripple_250mhz_ppm_per_mv = %.2f\n", ring / iring * 1e6
    }' applied.txt ripple.txt spectrum.txt shares.txt || exit 1
