. benches/common.sh
setup_run

# every listed measure must be in the log
need() {
    log=$1
    shift
    for name in "$@"; do
        if ! grep -Eiq "^$name += " "$log"; then
            echo "no measure $name in $log" >&2
            exit 1
        fi
    done
}

pick() { awk -v name="$1" 'tolower($1) == name && $2 == "=" { print $3; exit }' "$2"; }

# a figure line, refused unless the value is a number
say() {
    case $2 in
        ''|*[!0-9eE.+-]*) echo "no number for $1: '$2'" >&2; exit 1 ;;
    esac
    echo "$1 = $2"
}

# pwl text: idle level, active level, then start and end times in ns of each window
windows() {
    idle=$1 active=$2
    shift 2
    echo "$@" | awk -v idle="$idle" -v active="$active" '{
        text = "0 " idle
        for (i = 1; i < NF; i += 2)
            text = text sprintf(" %gn %s %gn %s %gn %s %gn %s", $i, idle, $i + 0.025, active,
                $(i + 1), active, $(i + 1) + 0.025, idle)
        print "pwl(" text ")" }'
}

head_lines() {
    cat <<END
$1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "kit.sp"
.param wire_scale=1
vdd vdd 0 {vdd}
.options method=trap
END
}

# pump alone with vprop held
# pulses are kept short because the dummy branch droops by about 25 mv/ns while one
# side is steered to vprop. off is cp_en low, with long windows.
held_deck() {
    hold=$1 kind=$2
    case $kind in
        off) both="2 3" up="5 9" dn="11 15" boost=0 en=0 stop=16 ;;
        boost) both="2 2.4" up="4 4.4" dn="14 14.4" boost=1 en=1 stop=15 ;;
        *) both="2 2.4" up="4 4.4" dn="14 14.4" boost=0 en=1 stop=15 ;;
    esac
    head_lines "* pump current at vprop $hold, $kind"
    cat <<END
ib vdd ibias 10u
vhold vprop 0 $hold
xcp up upb dn dnb cp_en cp_boost ibias vprop vdd 0 cp

* controls arrive through kit inverters, so each source is the complement
xiup 0 vdd up_n up INVx1_ASAP7_75t_R
xiupb 0 vdd upb_n upb INVx1_ASAP7_75t_R
xidn 0 vdd dn_n dn INVx1_ASAP7_75t_R
xidnb 0 vdd dnb_n dnb INVx1_ASAP7_75t_R
xien 0 vdd en_n cp_en INVx1_ASAP7_75t_R
xiboost 0 vdd boost_n cp_boost INVx1_ASAP7_75t_R
vup_n up_n 0 $(windows '{vdd}' 0 $both $up)
vupb_n upb_n 0 $(windows 0 '{vdd}' $both $up)
vdn_n dn_n 0 $(windows '{vdd}' 0 $both $dn)
vdnb_n dnb_n 0 $(windows 0 '{vdd}' $both $dn)
ven_n en_n 0 $(awk -v e=$en 'BEGIN { print e ? "0" : "{vdd}" }')
vboost_n boost_n 0 $(awk -v b=$boost 'BEGIN { print b ? "0" : "{vdd}" }')

.tran 2p ${stop}n
END
    # the average skips the switching edges and ends before the dummy droop grows
    for window in "i_both $both" "i_up $up" "i_dn $dn"; do
        set -- $window
        awk -v name=$1 -v start=$2 -v end=$3 -v short=$en 'BEGIN {
            from = short ? start + 0.15 : start + 1; to = short ? start + 0.35 : end - 0.1
            printf ".meas tran %s avg i(vhold) from=%gn to=%gn\n", name, from, to }'
    done
    echo ".end"
}

ua() { awk -v a="$1" 'BEGIN { printf "%.3f\n", a * 1e6 }'; }
neg_ua() { awk -v a="$1" 'BEGIN { printf "%.3f\n", -a * 1e6 }'; }

vrest=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# currents at vrest
held_deck "$vrest" plain > held_rest.sp
run_spice held_rest.sp
need held_rest.log i_up i_dn i_both
icp_up=$(ua "$(pick i_up held_rest.log)")
icp_dn=$(neg_ua "$(pick i_dn held_rest.log)")
say icp_up_ua "$icp_up"
say icp_dn_ua "$icp_dn"

held_deck "$vrest" boost > held_boost.sp
run_spice held_boost.sp
need held_boost.log i_up i_dn
boost_up=$(ua "$(pick i_up held_boost.log)")
boost_dn=$(neg_ua "$(pick i_dn held_boost.log)")
say icp_boost_ua "$(awk -v a="$boost_up" -v b="$boost_dn" 'BEGIN { printf "%.3f", (a + b) / 2 }')"

held_deck "$vrest" off > held_off.sp
run_spice held_off.sp
need held_off.log i_up i_dn
say leak_na "$(awk -v a="$(pick i_up held_off.log)" -v b="$(pick i_dn held_off.log)" 'BEGIN {
    a = a < 0 ? -a : a; b = b < 0 ? -b : b; printf "%.4f", (a > b ? a : b) * 1e9 }')"

# park switch off, vprop at its highest with vrest on the same node so the resistor carries nothing
head_lines "* park switch leakage" > park_off.sp
cat >> park_off.sp <<END
vhold vprop 0 0.45
vrest vprop vrest 0
vlow vlow 0 {vdd/2-12m}
xprop vprop vrest vlow park vdd 0 propnode
xipark 0 vdd park_n park INVx1_ASAP7_75t_R
vpark_n park_n 0 {vdd}
.tran 10p 4n
.meas tran i_park avg i(vhold) from=3n to=4n
.end
END
run_spice park_off.sp
need park_off.log i_park
say park_leak_na "$(awk -v a="$(pick i_park park_off.log)" 'BEGIN { printf "%.4f", (a < 0 ? -a : a) * 1e9 }')"

# current against vprop for the loop model
worst=0
for point in 025 030 035 040 045; do
    hold=$(awk -v p=$point 'BEGIN { print p / 100 }')
    held_deck "$hold" plain > held_v$point.sp
    run_spice held_v$point.sp
    need held_v$point.log i_up i_dn i_both
    up=$(ua "$(pick i_up held_v$point.log)")
    dn=$(neg_ua "$(pick i_dn held_v$point.log)")
    both=$(ua "$(pick i_both held_v$point.log)")
    say icp_up_ua_v$point "$up"
    say icp_dn_ua_v$point "$dn"
    say icp_both_ua_v$point "$both"
    case $point in
        025|035|045) worst=$(awk -v w=$worst -v a=$up -v b=$dn 'BEGIN {
            m = 200 * (a - b) / (a + b); m = m < 0 ? -m : m; printf "%.3f", (m > w ? m : w) }') ;;
    esac
done
say icp_mismatch_pct "$worst"

# whole proportional path in lock
# reference edges start at 2 + 4k ns. cycles 0 to 5 settle, cycle 6 is the lock cycle,
# cycles 7 on carry the listed phase errors (fb late is positive), then park at 94 ns.
phases="-20 -10 -5 -2 0 2 5 10 20 0.5 -0.5 1 -1 3 -3"

lock_deck() {
    head_lines "* proportional path in lock"
    cat <<END
ib vdd ibias 10u
vrest vrest 0 {vdd/2}
vlow vlow 0 {vdd/2-12m}
vpm vdd vddpump 0

* sources, 100 ohm and 25 ps edges
vref_src ref_src 0 pulse(0 {vdd} 2n 25p 25p 1.975n 4n)
rref ref_src ref_in 100
vfb_src fb_src 0 $(echo "$phases" | awk '{
    text = "0 0"
    for (k = 0; k < 26; k++) {
        delay = (k >= 7 && k - 6 <= NF) ? $(k - 6) / 1000 : 0
        edge = 2 + 4 * k + delay
        text = text sprintf(" %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", edge, edge + 0.025, 4 + 4 * k, 4.025 + 4 * k)
    }
    print "pwl(" text ")" }')
rfb fb_src fb_in 100

* path under test, started with both flops idle
* a nodeset is not enough here, the operating point settles in the both-on state
.ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}
xrefbuf ref_in ref vdd 0 refbuf
xfbbuf fb_in fb vdd 0 refbuf
xpfd ref fb cp_en up upb dn dnb vddpump 0 pfd
xcp up upb dn dnb cp_en cp_boost ibias vpump vddpump 0 cp
vcpm vpump vprop 0
xprop vprop vrest vlow park vdd 0 propnode

* loads: bbpd, bias clock and logic inverter on each buffer, the same on both to keep them matched
xrefload 0 vdd ref ref_logic INVx1_ASAP7_75t_R
cref ref 0 1f
xfbload 0 vdd fb fb_logic INVx1_ASAP7_75t_R
cfb fb 0 1f
* tail trim gate on vprop, an estimate
ctrim vprop 0 0.3f

* controls through kit inverters
xien 0 vdd en_n cp_en INVx1_ASAP7_75t_R
xiboost 0 vdd boost_n cp_boost INVx1_ASAP7_75t_R
xipark 0 vdd park_n park INVx1_ASAP7_75t_R
ven_n en_n 0 pwl(0 0 94n 0 94.025n {vdd})
vboost_n boost_n 0 {vdd}
vpark_n park_n 0 pwl(0 {vdd} 94n {vdd} 94.025n 0)

.tran 1p 110n
.meas tran vprop_max max v(vprop) from=25n to=29n
.meas tran vprop_min min v(vprop) from=25n to=29n
.meas tran reset_width trig v(up) val={vdd/2} rise=1 td=25n targ v(up) val={vdd/2} fall=1 td=25n
.meas tran pump_current avg i(vpm) from=25n to=29n
.meas tran park_settle trig v(park) val={vdd/2} rise=1 td=93n targ v(vprop) val={vdd/2-11m} fall=1 td=94n
.meas tran park_vprop avg v(vprop) from=108n to=110n
END
    for k in $(seq 7 21); do
        printf '.meas tran q%d integ i(vcpm) from=%dn to=%dn\n' $k $((1 + 4 * k)) $((5 + 4 * k))
    done
    echo ".end"
}

lock_deck > lock.sp
run_spice lock.sp
need lock.log vprop_max vprop_min reset_width pump_current park_settle park_vprop $(seq -f 'q%g' 7 21)
say pfd_reset_ps "$(awk -v t="$(pick reset_width lock.log)" 'BEGIN { printf "%.2f", t * 1e12 }')"
say vprop_ripple_mv "$(awk -v a="$(pick vprop_max lock.log)" -v b="$(pick vprop_min lock.log)" 'BEGIN { printf "%.4f", (a - b) * 1e3 }')"
say pump_power_uw "$(awk -v i="$(pick pump_current lock.log)" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.2f", i * v * 1e6 }')"
park_error=$(awk -v v="$(pick park_vprop lock.log)" -v d="$SIGNOFF_VDD" 'BEGIN { print v - (d / 2 - 0.012) }')
if awk -v e="$park_error" 'BEGIN { exit !(e > 1e-3 || e < -1e-3) }'; then
    echo "park leaves vprop $park_error V from vlow" >&2
    exit 1
fi
say park_settle_ns "$(awk -v t="$(pick park_settle lock.log)" 'BEGIN { printf "%.3f", t * 1e9 }')"

# charge per cycle, and the dead zone against the held-vprop currents
k=7
for phase in $phases; do
    echo "$phase $(pick q$k lock.log)"
    k=$((k + 1))
done > charge.txt
awk -v up="$icp_up" -v dn="$icp_dn" '
    { q[$1] = $2 * 1e15; n++; phase[n] = $1 }
    END {
        for (i = 1; i <= n; i++) {
            p = phase[i]
            if (p + 0 == 0) continue
            name = sprintf("charge_fc_%s%s", p < 0 ? "m" : "p", p < 0 ? -p : p)
            gsub(/\./, "_", name)
            printf "%s = %.4f\n", name, q[p]
        }
        printf "charge_fc_0 = %.4f\n", q["0"]
        zone = 0
        for (i = 1; i <= n; i++) {
            p = phase[i]
            if (p + 0 == 0) continue
            expected = (p > 0 ? up : dn) * p * 1e-3
            ratio = (q[p] - q["0"]) / expected
            if ((ratio < 0.8 || ratio > 1.2) && (p < 0 ? -p : p) > zone) zone = p < 0 ? -p : p
        }
        smallest = 100
        for (i = 1; i <= n; i++) {
            a = phase[i] < 0 ? -phase[i] : phase[i]
            if (a > zone && a < smallest) smallest = a
        }
        printf "dead_zone_ps = %g\n", smallest
    }' charge.txt
