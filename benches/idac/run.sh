#!/bin/sh
. benches/common.sh
setup_run

words="0 1 2 127 128 255 256 511 512 1023"
settle=150
hold=10
edge=0.025

# each code line is driven from its source through a kit inverter, so the source carries the complement
drivers=$(echo "$words" | awk -v settle=$settle -v hold=$hold -v edge=$edge '{
    for (bit = 9; bit >= 0; bit--) {
        pwl = ""
        previous = -1
        for (j = 1; j <= NF; j++) {
            level = int($j / 2 ^ bit) % 2 ? 0 : 1
            start = settle + hold * (j - 1)
            if (j == 1) pwl = "0 " level "*vdd"
            else if (level != previous) pwl = pwl " " start "n " previous "*vdd " start + edge "n " level "*vdd"
            previous = level
        }
        printf "vcode%d code%d_src 0 pwl(%s)\n", bit, bit, pwl
        printf "xinv%d 0 vdd code%d_src code%d INVx1_ASAP7_75t_R\n", bit, bit, bit
    }
}' | sed 's/\([01]\)\*vdd/{\1*vdd}/g')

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

* receiving diodes of the pump and tail
Nmcp ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=4
Nmtail ibias_tail ibias_tail 0 0 nmos_rvt l=20n nfin=4

vbias ibias_dac ibias 0
vsupply vdd vdd_dac 0
xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias vdd_dac 0 idac

* estimate of the tail's input, a diode-connected pmos
vout idac_load idac 0
Nmload idac_load idac_load vdd vdd pmos_rvt l=20n nfin=8

* damp the trapezoidal rule, whose point-to-point ringing on the measured currents
* is larger than the ripple and lsb read here
.options method=trap reltol=1e-4 xmu=0.45

* each word is averaged over the last reference period of its hold, where the bias ripple cancels
.control
set wr_singlescale
set wr_vecnames
tran 5p $(echo "$words" | awk -v settle=$settle -v hold=$hold '{ print settle + hold * NF }')n 0 5p uic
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
let idac_ua = i(vout)*1e6
wrdata idac.txt idac_ua
.endc
.end
DECK

rm -f figures.txt idac.txt
run_spice idac.sp
for name in $(for word in $words; do echo word$word; done) supply load bias; do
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
