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

# the switched-capacitor bias needs every reference edge from t = 0, and its currents
# settle within 1% in about 75 ns at tt, so every deck waits this long before it measures
settle=160

# a deck that starts the bias block from cold ramps the supply, and the held vprop with it,
# because its operating point at full supply needs gmin stepping that fails at ff
head_lines() {
    case $2 in
        ramp) supply="pwl(0 0 1n {vdd})" ;;
        *) supply="{vdd}" ;;
    esac
    cat <<END
$1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "kit.sp"
.param wire_scale=1
vdd vdd 0 $supply
* trap is damped because with every unit running into the dummy the plain rule stalled
* on a reference edge with a step of 1e-24 s
.options method=trap xmu=0.45

* reference, 100 ohm and 25 ps edges, and the bias block
vref_src ref_src 0 pulse(0 {vdd} 2n 25p 25p 1.975n 4n)
rref ref_src ref_in 100
xrefbuf ref_in ref vdd 0 refbuf
xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd 0 bias
vicp ibias_cp ibias 0
Nmdac ibias_dac ibias_dac 0 0 nmos_rvt l=40n nfin=100
Nmtail ibias_tail ibias_tail 0 0 nmos_rvt l=40n nfin=4
END
}

ua() { awk -v a="$1" 'BEGIN { printf "%.3f\n", a * 1e6 }'; }
neg_ua() { awk -v a="$1" 'BEGIN { printf "%.3f\n", -a * 1e6 }'; }
fc() { awk -v a="$1" 'BEGIN { printf "%.4f\n", a * 1e15 }'; }

# pump alone with vprop held, one segment a level
# pulses are kept short because the dummy branch droops by about 25 mv/ns while one
# side is steered to vprop. off is cp_en low, with long windows.
# the levels are ordered for small steps, and each is held 50 ns before its pulses because
# 20 ns left the servo short of a 50 mv step by 0.2 ua of both-on current
segment=64
levels="v045:0.45:plain v040:0.40:plain boost:{vdd/2}:boost rest:{vdd/2}:plain v035:0.35:plain v030:0.30:plain v025:0.25:plain off:{vdd/2}:off"

held_deck() {
    head_lines "* pump current against vprop" ramp
    echo "$levels" | tr ' ' '\n' | awk -F: -v settle=$settle -v seglen=$segment '
        BEGIN { enable = 1; boosted = 0 }
        { start = settle + seglen * (NR - 1); name[NR] = $1; level[NR] = $2; kind[NR] = $3
          if ($3 == "off") { both = "50 52"; up = "53 57"; dn = "59 63" }
          else { both = "52 52.4"; up = "54 54.4"; dn = "60 60.4" }
          split(both " " up " " dn, t, " ")
          for (i = 1; i <= 6; i++) t[i] += start
          windows = windows sprintf(" %s %g %g %g %g %g %g", $1, t[1], t[2], t[3], t[4], t[5], t[6])
          hold = hold sprintf(" %gn %s %gn %s", start, level[NR - 1] == "" ? $2 : level[NR - 1], start + 0.5, $2)
          en = en sprintf(" %gn %s %gn %s", start, enable, start + 0.025, $3 == "off" ? 0 : 1)
          boost = boost sprintf(" %gn %s %gn %s", start, boosted, start + 0.025, $3 == "boost" ? 1 : 0)
          enable = $3 == "off" ? 0 : 1; boosted = $3 == "boost" ? 1 : 0 }
        END { print "hold pwl(0 0 1n " level[1] hold ")"; print "en" en; print "boost" boost; print "stop", start + seglen
              print "windows" windows }' > held_plan.txt
    stop=$(awk '$1 == "stop" { print $2 }' held_plan.txt)
    all=$(awk '$1 == "windows" { for (i = 2; i <= NF; i += 7) printf " %s %s %s %s %s %s", $(i+1), $(i+2), $(i+3), $(i+4), $(i+5), $(i+6) }' held_plan.txt)
    both=$(awk '$1 == "windows" { for (i = 2; i <= NF; i += 7) printf " %s %s", $(i+1), $(i+2) }' held_plan.txt)
    ups=$(awk '$1 == "windows" { for (i = 2; i <= NF; i += 7) printf " %s %s %s %s", $(i+1), $(i+2), $(i+3), $(i+4) }' held_plan.txt)
    dns=$(awk '$1 == "windows" { for (i = 2; i <= NF; i += 7) printf " %s %s %s %s", $(i+1), $(i+2), $(i+5), $(i+6) }' held_plan.txt)
    cat <<END
vhold vprop 0 $(awk '$1 == "hold" { $1 = ""; print }' held_plan.txt)
xcp up upb dn dnb cp_en cp_boost ibias vprop vdd 0 cp

* controls arrive through kit inverters, so each source is the complement
xiup 0 vdd up_n up INVx1_ASAP7_75t_R
xiupb 0 vdd upb_n upb INVx1_ASAP7_75t_R
xidn 0 vdd dn_n dn INVx1_ASAP7_75t_R
xidnb 0 vdd dnb_n dnb INVx1_ASAP7_75t_R
xien 0 vdd en_n cp_en INVx1_ASAP7_75t_R
xiboost 0 vdd boost_n cp_boost INVx1_ASAP7_75t_R
vup_n up_n 0 $(windows '{vdd}' 0 $ups)
vupb_n upb_n 0 $(windows 0 '{vdd}' $ups)
vdn_n dn_n 0 $(windows '{vdd}' 0 $dns)
vdnb_n dnb_n 0 $(windows 0 '{vdd}' $dns)
ven_n en_n 0 pwl(0 0 $(awk '$1 == "en" { for (i = 2; i <= NF; i += 2) printf "%s %s ", $i, ($(i+1) ? "0" : "{vdd}") }' held_plan.txt))
vboost_n boost_n 0 pwl(0 {vdd} $(awk '$1 == "boost" { for (i = 2; i <= NF; i += 2) printf "%s %s ", $i, ($(i+1) ? "0" : "{vdd}") }' held_plan.txt))

* resistor of the proportional node, read back at 50 mv
xprobe rtop rrest vlow 0 vdd 0 propnode
vrtop rtop 0 {vdd/2+50m}
vrrest rrest 0 {vdd/2}

.tran 5p ${stop}n
.meas tran i_bias avg i(vicp) from=${settle}n to=${stop}n
.meas tran i_bias_first avg i(vicp) from=${settle}n to=$((settle + 20))n
.meas tran i_bias_last avg i(vicp) from=$((stop - 20))n to=${stop}n
.meas tran i_probe avg i(vrtop) from=${settle}n to=${stop}n
END
    # the average skips the switching edges and ends before the dummy droop grows
    awk '$1 == "windows" { for (i = 2; i <= NF; i += 7) print $i, $(i+1), $(i+2), $(i+3), $(i+4), $(i+5), $(i+6) }' held_plan.txt |
    while read name t1 t2 t3 t4 t5 t6; do
        awk -v name=$name -v t1=$t1 -v t2=$t2 -v t3=$t3 -v t4=$t4 -v t5=$t5 -v t6=$t6 'BEGIN {
            if (name == "off") { a = 1; b = -0.1 } else { a = 0.15; b = "" }
            split("both up dn", label, " "); start[1] = t1; start[2] = t3; start[3] = t5
            end[1] = t2; end[2] = t4; end[3] = t6
            for (i = 1; i <= 3; i++) {
                from = start[i] + a; to = (b == "") ? start[i] + 0.35 : end[i] + b
                printf ".meas tran i_%s_%s avg i(vhold) from=%gn to=%gn\n", label[i], name, from, to }
            }'
    done
    for node in $bias_nodes; do
        echo ".meas tran b_$node find v($(bias_node $node)) at=${capture}n"
    done
    echo ".end"
}

# settled bias state, captured while ref is low and given to the lock deck's operating point
bias_nodes=$(awk '/^\.subckt bias /{p=1} p && /^cw/{print $2} /^\.ends/{p=0}' "$SIGNOFF_NETLIST" | grep -v '^ref$')
bias_node() {
    case $1 in
        ibias_cp|ibias_dac|ibias_tail|vrest|vlow) echo $1 ;;
        *) echo xbias.$1 ;;
    esac
}
capture=$(( (settle + 8 * segment) / 4 * 4 - 4 )).2
bias_ic() {
    printf '.ic'
    for node in $bias_nodes; do
        printf ' v(%s)=%s' $(bias_node $node) $(pick b_$node held.log)
    done
    echo
}

held_deck > held.sp
run_spice held.sp
names=$(echo "$levels" | tr ' ' '\n' | cut -d: -f1)
need held.log i_bias i_bias_first i_bias_last i_probe $(for node in $bias_nodes; do echo b_$node; done) $(for name in $names; do echo i_up_$name i_dn_$name i_both_$name; done)

ibias=$(ua "$(pick i_bias held.log)")
say ibias_cp_ua "$ibias"
say ibias_drift_pct "$(awk -v a="$(pick i_bias_first held.log)" -v b="$(pick i_bias_last held.log)" 'BEGIN { printf "%.3f", 100 * (b - a) / a }')"
resistor=$(awk -v i="$(pick i_probe held.log)" 'BEGIN { printf "%.4f", -0.05 / i / 1000 }')
say r_prop_kohm "$resistor"

icp_up=$(ua "$(pick i_up_rest held.log)")
icp_dn=$(neg_ua "$(pick i_dn_rest held.log)")
say icp_up_ua "$icp_up"
say icp_dn_ua "$icp_dn"
say icp_r_mv "$(awk -v a="$icp_up" -v b="$icp_dn" -v r="$resistor" 'BEGIN { printf "%.3f", (a + b) / 2 * r }')"

boost_up=$(ua "$(pick i_up_boost held.log)")
boost_dn=$(neg_ua "$(pick i_dn_boost held.log)")
say icp_boost_ua "$(awk -v a="$boost_up" -v b="$boost_dn" 'BEGIN { printf "%.3f", (a + b) / 2 }')"

say leak_na "$(awk -v a="$(pick i_up_off held.log)" -v b="$(pick i_dn_off held.log)" 'BEGIN {
    a = a < 0 ? -a : a; b = b < 0 ? -b : b; printf "%.4f", (a > b ? a : b) * 1e9 }')"

# current against vprop for the loop model
worst=0
for point in 025 030 035 040 045; do
    up=$(ua "$(pick i_up_v$point held.log)")
    dn=$(neg_ua "$(pick i_dn_v$point held.log)")
    both=$(ua "$(pick i_both_v$point held.log)")
    say icp_up_ua_v$point "$up"
    say icp_dn_ua_v$point "$dn"
    say icp_both_ua_v$point "$both"
    case $point in
        025|035|045) worst=$(awk -v w=$worst -v a=$up -v b=$dn 'BEGIN {
            m = 200 * (a - b) / (a + b); m = m < 0 ? -m : m; printf "%.3f", (m > w ? m : w) }') ;;
    esac
done
say icp_mismatch_pct "$worst"

# park switch off, vprop at its highest with vrest on the same node so the resistor carries nothing
head_lines "* park switch leakage" > park_off.sp
cat >> park_off.sp <<END
Nmcp ibias ibias 0 0 nmos_rvt l=40n nfin=4
vhold vprop 0 0.45
vshort vprop vrest_park 0
xprop vprop vrest_park vlow park vdd 0 propnode
xipark 0 vdd park_n park INVx1_ASAP7_75t_R
vpark_n park_n 0 {vdd}
$(bias_ic)
.tran 5p 14n
.meas tran i_park avg i(vhold) from=10n to=14n
.end
END
run_spice park_off.sp
need park_off.log i_park
say park_leak_na "$(awk -v a="$(pick i_park park_off.log)" 'BEGIN { printf "%.4f", (a < 0 ? -a : a) * 1e9 }')"

# proportional path, shared by the lock and first-comparison decks
# fb_edges lists the feedback edges as cycle:delay in ps; reference edges are at 2 + 4k ns
path_lines() {
    cat <<END
vpm vdd vddpump 0
vfb_src fb_src 0 $(echo "$1" | tr ' ' '\n' | awk -F: 'NF {
        edge = 2 + 4 * $1 + $2 / 1000
        text = text sprintf(" %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", edge, edge + 0.025, 4 + 4 * $1, 4.025 + 4 * $1) }
    END { print "pwl(0 0" text ")" }')
rfb fb_src fb_in 100

xfbbuf fb_in fb vdd 0 refbuf
xpfd ref fb cp_en up upb dn dnb vddpump 0 pfd
xcp up upb dn dnb cp_en cp_boost ibias vpump vddpump 0 cp
vcpm vpump vprop 0
xprop vprop vrest vlow park vdd 0 propnode

* loads: bbpd and logic inverter on each buffer, the bias clock on ref alone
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
END
}

# whole proportional path in lock, from the settled bias
# cycles 0 to 5 settle, cycle 6 is the lock cycle, cycles 7 on carry the listed phase
# errors (fb late is positive), then park at 94 ns
phases="-20 -10 -5 -2 0 2 5 10 20 0.5 -0.5 1 -1 3 -3"
first=7
park_at=94

lock_deck() {
    head_lines "* proportional path in lock"
    path_lines "$(echo "$phases" | awk -v first=$first '{
        for (k = 0; k < first + NF + 4; k++) printf "%d:%s ", k, (k >= first && k - first < NF) ? $(k - first + 1) : 0 }')"
    cat <<END
ven_n en_n 0 pwl(0 0 ${park_at}n 0 $park_at.025n {vdd})
vboost_n boost_n 0 {vdd}
vpark_n park_n 0 pwl(0 {vdd} ${park_at}n {vdd} $park_at.025n 0)

* park settling is read on the gap between vprop and vlow
epark park_gap 0 vprop vlow 1

* path started with both flops idle and the bias settled
* a nodeset is not enough here, the operating point settles in the both-on state
.ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}
$(bias_ic)

* chgtol is cut as in the first-comparison deck. with the default the step never shortened
* at the edges, and at ff and -40 c the charges a few ps from zero error were off by up to
* 0.02 fc, which read as a dead zone of 3 to 5 ps.
.options chgtol=1e-17
.tran 1p $((park_at + 16))n
.meas tran vprop_max max v(vprop) from=$((4 * first - 3))n to=$((4 * first + 1))n
.meas tran vprop_min min v(vprop) from=$((4 * first - 3))n to=$((4 * first + 1))n
.meas tran width_up trig v(up) val={vdd/2} rise=1 td=$((4 * first - 3))n targ v(up) val={vdd/2} fall=1 td=$((4 * first - 3))n
.meas tran width_dn trig v(dn) val={vdd/2} rise=1 td=$((4 * first - 3))n targ v(dn) val={vdd/2} fall=1 td=$((4 * first - 3))n
.meas tran pump_current avg i(vpm) from=$((4 * first - 3))n to=$((4 * first + 1))n
.meas tran park_settle trig v(park) val={vdd/2} rise=1 td=$((park_at - 1))n targ v(park_gap) val=1m fall=1 td=${park_at}n
.meas tran park_vprop avg v(vprop) from=$((park_at + 14))n to=$((park_at + 16))n
.meas tran park_vlow avg v(vlow) from=$((park_at + 14))n to=$((park_at + 16))n
END
    k=$first
    for phase in $phases; do
        printf '.meas tran q%d integ i(vcpm) from=%dn to=%dn\n' $k $((1 + 4 * k)) $((5 + 4 * k))
        k=$((k + 1))
    done
    echo ".end"
}

lock_deck > lock.sp
run_spice lock.sp
need lock.log vprop_max vprop_min width_up width_dn pump_current park_settle park_vprop park_vlow $(seq -f 'q%g' $first $((first + 14)))
# ref carries the bias block's clock input and fb does not, so one side rises a few ps
# late and the reset width is the shorter of the two pulses
say pfd_up_ps "$(awk -v t="$(pick width_up lock.log)" 'BEGIN { printf "%.2f", t * 1e12 }')"
say pfd_dn_ps "$(awk -v t="$(pick width_dn lock.log)" 'BEGIN { printf "%.2f", t * 1e12 }')"
say pfd_reset_ps "$(awk -v a="$(pick width_up lock.log)" -v b="$(pick width_dn lock.log)" 'BEGIN { printf "%.2f", (a < b ? a : b) * 1e12 }')"
say vprop_ripple_mv "$(awk -v a="$(pick vprop_max lock.log)" -v b="$(pick vprop_min lock.log)" 'BEGIN { printf "%.4f", (a - b) * 1e3 }')"
say pump_power_uw "$(awk -v i="$(pick pump_current lock.log)" -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.2f", i * v * 1e6 }')"
park_error=$(awk -v v="$(pick park_vprop lock.log)" -v low="$(pick park_vlow lock.log)" 'BEGIN { print v - low }')
if awk -v e="$park_error" 'BEGIN { exit !(e > 1e-3 || e < -1e-3) }'; then
    echo "park leaves vprop $park_error V from vlow" >&2
    exit 1
fi
say park_settle_ns "$(awk -v t="$(pick park_settle lock.log)" 'BEGIN { printf "%.3f", t * 1e9 }')"

# charge per cycle, and the dead zone against the held-vprop currents
k=$first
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

# first comparison after the close
# the pump is disabled from t = 0 while the bias settles, then cp_en and cp_boost rise
# together 50 ps after a reference edge as the sequencer closes the loop. the first
# comparison one period later has fb early, later ones in steady state carry the same
# error both ways, then the pump is disabled for 100 ns and closes again with fb late.
error=30
close1=$((settle / 4))
steady=$((close1 + 10))
open_at=$((steady + 4))
close2=$((open_at + 25))

first_deck() {
    head_lines "* first comparison after the close" ramp
    path_lines "$(awk -v c1=$close1 -v s=$steady -v o=$open_at -v c2=$close2 -v e=$error 'BEGIN {
        for (k = c1 + 1; k < o; k++) printf "%d:%s ", k, k == c1 + 1 || k == s ? -e : k == s + 2 ? e : 0
        for (k = c2 + 1; k <= c2 + 3; k++) printf "%d:%s ", k, k == c2 + 1 ? e : 0 }')"
    on=$(awk -v c1=$close1 -v o=$open_at -v c2=$close2 'BEGIN {
        printf "%.3fn %.3fn %.3fn %.3fn", 2 + 4 * c1 + 0.05, 2 + 4 * o + 0.05, 2 + 4 * c2 + 0.05, 2 + 4 * c2 + 0.075 }')
    set -- $on
    cat <<END
ven_n en_n 0 pwl(0 {vdd} $1 {vdd} $(echo $1 | sed 's/n$//' | awk '{ printf "%.3fn", $1 + 0.025 }') 0 $2 0 $(echo $2 | sed 's/n$//' | awk '{ printf "%.3fn", $1 + 0.025 }') {vdd} $3 {vdd} $4 0)
vboost_n boost_n 0 pwl(0 {vdd} $1 {vdd} $(echo $1 | sed 's/n$//' | awk '{ printf "%.3fn", $1 + 0.025 }') 0 $2 0 $(echo $2 | sed 's/n$//' | awk '{ printf "%.3fn", $1 + 0.025 }') {vdd} $3 {vdd} $4 0)
vpark_n park_n 0 {vdd}

* chgtol is cut so that the step shortens at the pfd and switch edges. the default 1e-14 c is
* a hundred times their charge swing, and at ff the 5 ps step crossed them until newton failed.
.options chgtol=1e-17
.tran 5p $((2 + 4 * (close2 + 4)))n
END
    for pair in "first_early $((close1 + 1))" "steady_early $steady" "steady_late $((steady + 2))" "first_late $((close2 + 1))"; do
        set -- $pair
        printf '.meas tran q_%s integ i(vcpm) from=%dn to=%dn\n' $1 $((1 + 4 * $2)) $((5 + 4 * $2))
    done
    printf '.meas tran en_applied avg v(cp_en) from=%dn to=%dn\n' $((3 + 4 * close1)) $((5 + 4 * close1))
    printf '.meas tran boost_applied avg v(cp_boost) from=%dn to=%dn\n' $((3 + 4 * close1)) $((5 + 4 * close1))
    printf '.meas tran en_open avg v(cp_en) from=%dn to=%dn\n' $((3 + 4 * open_at)) $((4 * close2))
    echo ".end"
}

first_deck > first.sp
run_spice first.sp
need first.log q_first_early q_steady_early q_steady_late q_first_late en_applied boost_applied en_open
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
if awk -v a="$(pick en_applied first.log)" -v b="$(pick boost_applied first.log)" -v o="$(pick en_open first.log)" -v h=$half \
    'BEGIN { exit !(a < h || b < h || o > h) }'; then
    echo "cp_en or cp_boost not as planned around the close" >&2
    exit 1
fi
first_early=$(fc "$(pick q_first_early first.log)")
first_late=$(fc "$(pick q_first_late first.log)")
steady_early=$(fc "$(pick q_steady_early first.log)")
steady_late=$(fc "$(pick q_steady_late first.log)")
say first_charge_early_fc "$first_early"
say first_charge_late_fc "$first_late"
say steady_charge_early_fc "$steady_early"
say steady_charge_late_fc "$steady_late"
say first_fraction_early "$(awk -v a="$first_early" -v b="$steady_early" 'BEGIN { printf "%.3f", a / b }')"
say first_fraction_late "$(awk -v a="$first_late" -v b="$steady_late" 'BEGIN { printf "%.3f", a / b }')"
say first_sign "$(awk -v a="$first_early" -v b="$first_late" 'BEGIN { print (a < 0 && b > 0) ? 1 : 0 }')"
