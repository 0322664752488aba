#!/bin/sh
. benches/common.sh
setup_run

words="0 1 2 127 128 255 256 511 512 1023"
settle=150
hold=10
edge=0.025

# after the words, the dithered carries: each pair of codes alternates on every falling reference edge
# (2 ns into each 4 ns period) for 16 periods, after holds of both codes
toggles="504:520 511:512"
toggle_periods=16
schedule=$(echo "$words" | awk -v settle=$settle -v hold=$hold -v toggles="$toggles" -v periods=$toggle_periods '{
    for (j = 1; j <= NF; j++) printf "%g %d\n", settle + hold * (j - 1), $j
    time = settle + hold * NF
    count = split(toggles, pair, " ")
    for (k = 1; k <= count; k++) {
        split(pair[k], code, ":")
        printf "%g %d\n%g %d\n", time, code[1], time + 12, code[2]
        printf "%g %d\n", time + 24, code[1]
        start = time + 32
        for (period = 0; period < periods; period++)
            printf "%g %d\n", start + 4 * period, period % 2 ? code[1] : code[2]
        time = start + 4 * periods
    }
    printf "%g -1\n", time
}')
stop_time=$(echo "$schedule" | awk 'END { print $1 }')

# each code line is driven from its source through a kit inverter, so the source carries the complement
drivers=$(echo "$schedule" | awk -v edge=$edge '
    $2 >= 0 { count++; at[count] = $1; word[count] = $2 }
    END {
        for (bit = 9; bit >= 0; bit--) {
            pwl = ""
            previous = -1
            for (j = 1; j <= count; j++) {
                level = int(word[j] / 2 ^ bit) % 2 ? 0 : 1
                if (j == 1) pwl = "0 " level "*vdd"
                else if (level != previous) pwl = pwl " " at[j] "n " previous "*vdd " at[j] + edge "n " level "*vdd"
                previous = level
            }
            printf "vcode%d code%d_src 0 pwl(%s)\n", bit, bit, pwl
            printf "xinv%d 0 vdd code%d_src code%d INVx1_ASAP7_75t_R\n", bit, bit, bit
        }
    }' | sed 's/\([01]\)\*vdd/{\1*vdd}/g')

# the static windows are the last reference period of each hold, and the toggled windows span the 16
# periods. The word on the code lines is read back in the middle of each hold and of the first two
# toggled periods.
windows=$(echo "$schedule" | awk -v toggles="$toggles" -v periods=$toggle_periods '
    { at[NR] = $1; word[NR] = $2 }
    END {
        count = split(toggles, pair, " ")
        first = NR - count * (3 + periods)
        for (k = 1; k <= count; k++) {
            base = first + (k - 1) * (3 + periods)
            printf "hold%d_a %g %g\n", k, at[base + 1] - 4, at[base + 1]
            printf "hold%d_b %g %g\n", k, at[base + 2] - 4, at[base + 2]
            printf "toggle%d %g %g\n", k, at[base + 3], at[base + 3] + 4 * periods
        }
    }')

cat > idac.sp <<DECK
* idac bench
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include kit.sp
.param wire_scale=1
vdd vdd 0 {vdd}
* the bias block has no operating point of its own, so the run starts from uic with the supply up
.ic v(vdd)={vdd}

$drivers

* reference at 250 mhz from t = 0, through the refbuf as in the loop; the switched-capacitor
* bias needs every edge from the start
vref ref_src 0 pulse(0 {vdd} 0 25p 25p 1.975n 4n)
rref ref_src ref_in {100*res_scale}
cref ref_in 0 {20f*cap_scale}
xrefbuf ref_in ref vdd 0 refbuf
xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd 0 bias

vbias ibias_dac ibias 0
vsupply vdd vdd_dac 0
xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias vdd_dac 0 idac

* the tail's input, its diode and the base current mirrored from the bias
Nmcp ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=4
Nmtail ibias_tail ibias_tail 0 0 nmos_lvt l=40n nfin=6
Nmbase idac_load ibias_tail 0 0 nmos_lvt l=40n nfin=205
Nmload idac_load idac_load vdd vdd pmos_lvt l=40n nfin=200
vout idac_load idac 0

* damp the trapezoidal rule, whose point-to-point ringing on the measured currents
* is larger than the ripple and lsb read here; a 5 ps step stalls the bias at ff
.options method=trap reltol=1e-4 xmu=0.45

* each word is averaged over the last reference period of its hold, where the bias ripple cancels
.control
set wr_singlescale
set wr_vecnames
tran 3p ${stop_time}n 0 3p uic
$(echo "$words" | awk -v settle=$settle -v hold=$hold '{
    for (j = 1; j <= NF; j++) {
        stop = settle + hold * j
        printf "meas tran word%d avg i(vout) from=%gn to=%gn\n", $j, stop - 4, stop
        printf "echo \"word%d = $&word%d\" >> figures.txt\n", $j, $j
    }
    stop = settle + hold * NF
    printf "meas tran supply avg i(vsupply) from=%gn to=%gn\n", stop - 4, stop
    printf "meas tran load avg i(vout) from=%gn to=%gn\n", stop - 4, stop
    printf "meas tran bias avg i(vbias) from=%gn to=%gn\n", settle - 4, settle
    printf "echo \"supply = $&supply\" >> figures.txt\n"
    printf "echo \"load = $&load\" >> figures.txt\n"
    printf "echo \"bias = $&bias\" >> figures.txt\n"
}')
$(echo "$windows" | awk '{
    for (bit = 9; bit >= 0; bit--) {
        printf "meas tran %s_bit%d find v(code%d) at=%gn\n", $1, bit, bit, $1 ~ /^toggle/ ? $2 + 2 : ($2 + $3) / 2
        printf "echo \"%s_bit%d = $&%s_bit%d\" >> figures.txt\n", $1, bit, $1, bit
    }
    if ($1 ~ /^toggle/)
        for (bit = 9; bit >= 0; bit--) {
            printf "meas tran %s_next_bit%d find v(code%d) at=%gn\n", $1, bit, bit, $2 + 6
            printf "echo \"%s_next_bit%d = $&%s_next_bit%d\" >> figures.txt\n", $1, bit, $1, bit
        }
}')
let idac_ua = i(vout)*1e6
wrdata idac.txt idac_ua
.endc
.end
DECK

rm -f figures.txt idac.txt
run_spice idac.sp
bits=$(echo "$windows" | awk '{
    for (bit = 9; bit >= 0; bit--) {
        printf "%s_bit%d ", $1, bit
        if ($1 ~ /^toggle/) printf "%s_next_bit%d ", $1, bit
    }
}')
for name in $(for word in $words; do echo word$word; done) supply load bias $bits; do
    grep -q "^$name = [-+0-9.eE]*\$" figures.txt || { echo "measure $name missing" >&2; exit 1; }
done
[ -s idac.txt ] || { echo "no idac waveform" >&2; exit 1; }

awk -v vdd="$SIGNOFF_VDD" -v words="$words" '
    { value[$1] = $3 * 1e6 }
    END {
        count = split(words, word, " ")
        lsb = (value["word1023"] - value["word0"]) / 1023
        dnl = 0
        split("127 255 511", carry, " ")
        for (c in carry) {
            step = (value["word" carry[c] + 1] - value["word" carry[c]]) / lsb - 1
            if (step < 0) step = -step
            if (step > dnl) dnl = step
        }
        monotonic = 1
        for (j = 2; j <= count; j++)
            if (value["word" word[j]] <= value["word" word[j - 1]]) monotonic = 0
        printf "ibias_ua = %.3f\n", value["bias"]
        printf "idac_zero_na = %.3f\n", value["word0"] * 1e3
        printf "idac_fs_ua = %.3f\n", value["word1023"]
        printf "idac_fs_ratio = %.4f\n", value["word1023"] / value["bias"]
        printf "idac_lsb_na = %.2f\n", lsb * 1e3
        printf "dnl_max_lsb = %.3f\n", dnl
        printf "monotonic = %d\n", monotonic
        printf "idac_power_uw = %.2f\n", (value["supply"] + value["load"]) * vdd
    }' figures.txt

# 511 to 512 step: last time the current is more than half an lsb from its settled value
step_word=$(echo "$words" | awk '{ for (j = 1; j <= NF; j++) if ($j == 512) print j }')
awk -v words="$words" -v step_word="$step_word" -v settle=$settle -v hold=$hold '
    FNR == NR { value[$1] = $3 * 1e6; next }
    FNR == 1 {
        lsb = (value["word1023"] - value["word0"]) / 1023
        start = (settle + hold * (step_word - 1)) * 1e-9
        stop = start + hold * 1e-9
        final = value["word512"]
        next
    }
    $1 >= start && $1 < stop && ($2 > final + lsb / 2 || $2 < final - lsb / 2) { last = $1 }
    END {
        if (last == "" || last > stop - 3e-9) exit 1
        printf "settle_ns = %.2f\n", (last - start) * 1e9
    }' figures.txt idac.txt || { echo "idac current did not settle within half an lsb" >&2; exit 1; }

# dithered carries
# the word on the code lines is read back in each window, and the mean current of the toggled periods
# is compared with the mean of the two holds by iliq-meas
echo "$windows" | awk -v vdd="$SIGNOFF_VDD" -v toggles="$toggles" '
    FNR == NR { value[$1] = $3; next }
    { window[$1] = 1 }
    END {
        count = split(toggles, pair, " ")
        for (k = 1; k <= count; k++) {
            split(pair[k], code, ":")
            split("hold" k "_a hold" k "_b toggle" k " toggle" k "_next", name, " ")
            for (j = 1; j <= 4; j++) {
                word = 0
                for (bit = 9; bit >= 0; bit--) word = word * 2 + (value[name[j] "_bit" bit] > vdd / 2)
                read[j] = word
                printf "dither%d_word_%s = %d\n", k, j <= 2 ? (j == 1 ? "hold_a" : "hold_b") : (j == 3 ? "first" : "second"), word
            }
            if (read[1] != code[1] || read[2] != code[2] || read[3] != code[2] || read[4] != code[1]) {
                printf "dither %d: words read back %d %d %d %d, not %s\n", k, read[1], read[2], read[3], read[4], pair[k] > "/dev/stderr"
                failed = 1
            }
        }
        exit failed
    }' figures.txt - || exit 1

lsb_ua=$(awk '{ value[$1] = $3 } END { printf "%.9g", (value["word1023"] - value["word0"]) * 1e6 / 1023 }' figures.txt)
dither_windows=$(echo "$windows" | awk '{ printf "%s%ge-9,%ge-9", (NR > 1 ? "," : ""), $2, $3 }' |
    awk -F, '{
        for (k = 0; k < NF / 6; k++)
            printf "%s%s,%s,%s,%s,%s,%s", (k ? "," : ""), $(6*k+5), $(6*k+6), $(6*k+1), $(6*k+2), $(6*k+3), $(6*k+4)
    }')
"$meas" dither-mean --column idac_ua --lsb "$lsb_ua" --windows "$dither_windows" idac.txt > dither.txt ||
    { echo "dither-mean failed" >&2; exit 1; }
awk '{ sub(/^dither_/, "idac_dither_"); print }' dither.txt

# mismatch case
# every device of the dac gets its own delvtrand for each fixed seed, with 25 mv over the root
# of its fin count as sigma. The bias is the nominal run's current from an ideal source, and each
# word is an operating point, which the dac has.
seeds="1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16"
sigma_mv=25
ibias=$(awk '$1 == "bias" { print $3 }' figures.txt)

# carries into bit 4 and up everywhere, into bits 1 to 3 in the first 16 words of every 128
carries=$(awk 'BEGIN {
    for (word = 16; word < 1024; word += 16) printf "%d ", word
    for (unit = 0; unit < 8; unit++) printf "%d %d %d ", 128 * unit + 2, 128 * unit + 4, 128 * unit + 8
}')
codes=$(echo "0 1023 $carries" | awk '{
    for (j = 1; j <= NF; j++) { seen[$j] = 1; if ($j > 0) seen[$j - 1] = 1 }
    for (code in seen) print code
}' | sort -n | tr '\n' ' ')

# the dac from the netlist under test, one copy a seed with every device line drawn
awk '/^\.subckt idac /, /^\.ends/' "$SIGNOFF_NETLIST" > idac_cell.sp
grep -q '^\.ends' idac_cell.sp || { echo "no idac subcircuit in $SIGNOFF_NETLIST" >&2; exit 1; }
for seed in $seeds; do
    # park-miller generator and box-muller, so every awk draws the same values
    awk -v seed=$seed -v sigma=$sigma_mv '
        function uniform() { state = (state * 16807) % 2147483647; return state / 2147483647 }
        BEGIN { state = (seed * 7919 + 12345) % 2147483647 }
        /^\.subckt idac / { sub(/ idac /, " idac_" seed " ") }
        /^[Nn]/ {
            fins = $0; sub(/.*nfin=/, "", fins); sub(/[^0-9].*/, "", fins)
            normal = sqrt(-2 * log(uniform())) * cos(6.283185307179586 * uniform())
            sub(/ nfin=[0-9]+/, "& delvtrand=" sprintf("%.6g", normal * sigma * 1e-3 / sqrt(fins)))
        }
        { print }' idac_cell.sp
done > mismatch_cells.sp

# one deck a seed, since the operating points of one dac converge far faster than of sixteen together
for seed in $seeds; do
    {
        echo "* idac mismatch, seed $seed"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include mismatch_cells.sp"
        echo ".param wire_scale=1"
        echo ".options noopiter"
        echo "vdd vdd 0 {vdd}"
        for bit in 9 8 7 6 5 4 3 2 1 0; do echo "vcode$bit code$bit 0 0"; done
        echo "ib vdd ibias $ibias"
        echo "xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias vdd 0 idac_$seed"
        echo "itail vdd tail $ibias"
        echo "Nmtail tail tail 0 0 nmos_lvt l=40n nfin=6"
        echo "Nmbase load tail 0 0 nmos_lvt l=40n nfin=205"
        echo "Nmload load load vdd vdd pmos_lvt l=40n nfin=200"
        echo "vout load idac 0"
        echo ".control"
        for code in $codes; do
            for bit in 9 8 7 6 5 4 3 2 1 0; do
                if [ $(( (code >> bit) & 1 )) -eq 1 ]; then level=$SIGNOFF_VDD; else level=0; fi
                echo "alter vcode$bit dc=$level"
            done
            echo "op"
            echo "echo \"$code \$&i(vout)\" >> mismatch$seed.txt"
        done
        echo ".endc"
        echo ".end"
    } > mismatch$seed.sp
    rm -f mismatch$seed.txt
    run_spice mismatch$seed.sp
    [ "$(wc -l < mismatch$seed.txt)" -eq "$(echo $codes | wc -w)" ] || { echo "seed $seed: words missing" >&2; exit 1; }
done

awk -v seeds="$(echo $seeds | wc -w)" -v carries="$carries" -v sigma=$sigma_mv '
    FNR == 1 { file++ }
    { current[$1, file] = $2 }
    END {
        count = split(carries, carry, " ")
        monotonic = 1
        worst = 0
        for (seed = 1; seed <= seeds; seed++) {
            lsb = (current[1023, seed] - current[0, seed]) / 1023
            for (j = 1; j <= count; j++) {
                step = (current[carry[j], seed] - current[carry[j] - 1, seed]) / lsb
                if (step <= 0) monotonic = 0
                dnl = step - 1
                if (dnl < 0) dnl = -dnl
                if (dnl > worst) worst = dnl
            }
        }
        printf "idac_mismatch_sigma_mv_one_fin = %d\n", sigma
        printf "idac_mismatch_seeds = %d\n", seeds
        printf "idac_mismatch_carries = %d\n", count
        printf "idac_mismatch_monotonic = %d\n", monotonic
        printf "idac_dnl_worst_lsb = %.3f\n", worst
    }' $(for seed in $seeds; do echo mismatch$seed.txt; done)
