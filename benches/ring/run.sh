. benches/common.sh
setup_run

# band plan points: band, end (bottom = word 0 at vlow, top = full word at vrest)
# the reference band adds word 0 at vrest for the vprop and dac gains
refband=4
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

bits() {
    i=0
    while [ $i -lt 7 ]; do
        if [ $i -lt $((7 - $1)) ]; then printf ' sb%d=1' $i; else printf ' sb%d=0' $i; fi
        i=$((i + 1))
    done
}

deck_top() {
    cat <<HEAD
ring core, tail and buffers
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include kit.sp
.include $root/spice/ring.sp
.param wire_scale=1
vdd vdd 0 {vdd}

* own supplies for ring with tail and for the buffers, for the power figures
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
.param vrest={vdd/2} vlow={vdd/2-12m}

* the bias block's current follows the switched capacitor, so it scales with cap_scale
ibias vdd ibias {10u*cap_scale}
* the bias mirror's output and the dac's drains, without which ibias is stiff enough to stall the step at ff
cbias ibias 0 2f
cdac idac 0 5f
xtail vprop idac ibias vring vddr 0 tail
HEAD
}

deck_ring() {
    cat <<RING
xring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0
+ bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vddr 0 ring

* buffers, quadrature outputs carry the clock tree
xo0 p0 ck0 vddb 0 obuf
xo45 p45 ck45 vddb 0 obuf
xo90 p90 ck90 vddb 0 obuf
xo135 p135 ck135 vddb 0 obuf
xo180 p180 ck180 vddb 0 obuf
xo225 p225 ck225 vddb 0 obuf
xo270 p270 ck270 vddb 0 obuf
xo315 p315 ck315 vddb 0 obuf
ct0 ck0 0 {10f*cap_scale}
ct90 ck90 0 {10f*cap_scale}
ct180 ck180 0 {10f*cap_scale}
ct270 ck270 0 {10f*cap_scale}

* divider input estimated as a kit inverter and 0.5 ff, the same dummy on p135 p225 p315
* a bare two-fin inverter here stops the transient with a timestep too small, the kit cell does not
RING
    for n in 45 135 225 315; do
        echo "xd$n 0 vdd ck$n dv$n INVx1_ASAP7_75t_R"
        echo "cd$n ck$n 0 {0.5f*cap_scale}"
    done
    echo
    echo "* band lines from the logic through kit inverters"
    i=0
    while [ $i -lt 7 ]; do
        echo "xbs$i 0 vdd bs$i band$i INVx1_ASAP7_75t_R"
        echo "xbb$i 0 vdd band$i bandb$i INVx1_ASAP7_75t_R"
        i=$((i + 1))
    done
    echo
    echo ".ic v(p0)=0 v(p180)={vdd/2}"
    echo ".options method=trap rshunt=1e12"
}

# band sweep
{
    deck_top
    echo ".param word=0 dvp=0 sb0=1 sb1=1 sb2=1 sb3=1 sb4=1 sb5=1 sb6=1"
    echo "idac idac 0 {word*100u*cap_scale}"
    echo "vprop vprop 0 {vrest+dvp}"
    i=0
    while [ $i -lt 7 ]; do
        echo "vbs$i bs$i 0 {vdd*(1-sb$i)}"
        i=$((i + 1))
    done
    deck_ring
    echo ".control"
    band=0
    while [ $band -lt 8 ]; do
        for end in bottom top rest; do
            [ $end = rest ] && [ $band -ne $refband ] && continue
            case $end in
                bottom) word=0; dvp=-12m ;;
                top) word=1; dvp=0 ;;
                rest) word=0; dvp=0 ;;
            esac
            # nine edges after 0.3 ns, the window sized from the slower point measured before
            # shell variables carry that frequency, because every tran starts a new plot
            case $band.$end in
                0.bottom) echo "let stop = 4.4e-9" ;;
                *.bottom) echo "let stop = 0.3e-9 + 9 / (1.04e9 * \$fv_b$((band - 1))_bottom)" ;;
                *) echo "let stop = 0.3e-9 + 9 / (0.98e9 * \$fv_b${band}_bottom)" ;;
            esac
            # at most 2.5 ps: at ff the slow bands stall on a longer step
            step=$(awk -v b=$band 'BEGIN { s = 1000 / (3.8 * 1.1 ^ b) / 55; if (s > 2.5) s = 2.5; printf "%.2fp", s }')
            name=b${band}_$end
            echo "alterparam word=$word"
            echo "alterparam dvp=$dvp"
            for kv in $(bits $band); do echo "alterparam $kv"; done
            echo "reset"
            echo "set stopv = \"\$&stop\""
            echo "tran $step \$stopv uic"
            echo "meas tran t1_$name when v(ck0)=$half rise=1 td=0.3n"
            echo "meas tran t9_$name when v(ck0)=$half rise=9 td=0.3n"
            echo "meas tran ir_$name avg i(vddr) from=t1_$name to=t9_$name"
            echo "meas tran ib_$name avg i(vddb) from=t1_$name to=t9_$name"
            echo "let f_$name = 8 / (t9_$name - t1_$name) / 1e9"
            echo "let pr_$name = -(ir_$name + ib_$name) * $SIGNOFF_VDD * 1e3"
            echo "let pb_$name = -ib_$name * $SIGNOFF_VDD * 1e3"
            echo "echo \"f_$name = \$&f_$name\""
            echo "set fv_$name = \"\$&f_$name\""
            echo "echo \"p_$name = \$&pr_$name\""
            echo "echo \"pb_$name = \$&pb_$name\""
        done
        band=$((band + 1))
    done
    echo ".endc"
    echo ".end"
} > sweep.sp
run_spice sweep.sp

awk -v refband=$refband '
    $2 == "=" && $1 ~ /^(f|p|pb)_b[0-9]_/ { v[$1] = $3 }
    END {
        for (b = 0; b < 8; b++)
            for (e = 0; e < 2; e++) {
                k = "f_b" b "_" (e ? "top" : "bottom")
                if (!(k in v)) { print "missing " k > "/dev/stderr"; exit 1 }
            }
        k = "f_b" refband "_rest"
        if (!(k in v)) { print "missing " k > "/dev/stderr"; exit 1 }
        printf "fmin_ghz = %.4f\n", v["f_b0_bottom"]
        printf "fmax_ghz = %.4f\n", v["f_b7_top"]
        worst = 100
        for (b = 0; b < 7; b++) {
            lo = v["f_b" b+1 "_bottom"]; hi = v["f_b" b "_top"]
            span = v["f_b" b "_top"] - v["f_b" b "_bottom"]
            next_span = v["f_b" b+1 "_top"] - v["f_b" b+1 "_bottom"]
            if (next_span > span) span = next_span
            o = 100 * (hi - lo) / span
            if (o < worst) worst = o
        }
        printf "overlap_pct = %.2f\n", worst
        for (b = 0; b < 8; b++) {
            printf "f_bottom_b%d_ghz = %.4f\n", b, v["f_b" b "_bottom"]
            printf "f_top_b%d_ghz = %.4f\n", b, v["f_b" b "_top"]
        }
        rest = v["f_b" refband "_rest"]
        printf "kvco_rel_per_v = %.4f\n", (rest - v["f_b" refband "_bottom"]) / rest / 0.012
        printf "idac_gain_rel = %.4f\n", (v["f_b" refband "_top"] - rest) / rest
        # power at the sweep point nearest 5 GHz
        best = ""
        for (k in v) if (k ~ /^f_/) {
            d = v[k] - 5; if (d < 0) d = -d
            if (best == "" || d < bestd) { best = k; bestd = d }
        }
        sub(/^f_/, "", best)
        printf "ring_power_mw = %.3f\n", v["p_" best]
        printf "buffer_power_mw = %.3f\n", v["pb_" best]
    }' sweep.log || exit 1

# band change while running: band 3 to 4 at 0.9 ns and back at 2.2 ns, only band3 moves
{
    deck_top
    echo "idac idac 0 {50u*cap_scale}"
    echo "vprop vprop 0 {vrest}"
    for i in 0 1 2 4 5 6; do
        if [ $i -lt 3 ]; then echo "vbs$i bs$i 0 0"; else echo "vbs$i bs$i 0 {vdd}"; fi
    done
    echo "vbs3 bs3 0 pwl(0 0 0.9n 0 0.925n {vdd} 2.2n {vdd} 2.225n 0)"
    deck_ring
    cat <<CTRL
.control
set wr_singlescale
set wr_vecnames
tran 3p 3.6n uic
wrdata runts.txt v(ck0) v(ck90) v(ck180) v(ck270)
.endc
.end
CTRL
} > runts.sp
run_spice runts.sp

if [ ! -x "$meas" ]; then
    echo "no $meas, build it with make meas" >&2
    exit 1
fi
low=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print 0.3 * v }')
high=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print 0.7 * v }')
"$meas" runts --low "$low" --high "$high" --min-freq 2e9 --from 4e-10 runts.txt | grep '^runt_pulses = ' || exit 1
