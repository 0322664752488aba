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

# the decks include setup.sp for the corner's header and netlist and, after the held deck, for
# the settled bias state
includes() {
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
}

deck() {
    cp "$root/benches/pump/$1.sp" .
    run_spice "$1.sp"
}

ua() { awk -v a="$1" 'BEGIN { printf "%.3f\n", a * 1e6 }'; }
neg_ua() { awk -v a="$1" 'BEGIN { printf "%.3f\n", -a * 1e6 }'; }
fc() { awk -v a="$1" 'BEGIN { printf "%.4f\n", a * 1e15 }'; }

# settled bias state: the held deck reads every wired node of the bias block, and the park and lock
# decks start from it
bias_nodes=$(awk '/^\.subckt bias /{p=1} p && /^cw/{print $2} /^\.ends/{p=0}' "$SIGNOFF_NETLIST" | grep -v '^ref$')
wanted=$(echo $bias_nodes | tr ' ' '\n' | sort | tr '\n' ' ')
for file in held park_off lock; do
    found=$(grep -Eo 'b_[a-z0-9_]+ find|\{b_[a-z0-9_]+\}' "$root/benches/pump/$file.sp" | sed -E 's/^\{?b_//; s/( find|\})$//' | sort | tr '\n' ' ')
    if [ "$found" != "$wanted" ]; then
        echo "$file.sp does not hold the bias block's nodes: $wanted" >&2
        exit 1
    fi
done

# phase errors of the lock deck from cycle first on, checked against its fb source
phases="-20 -10 -5 -2 0 2 5 10 20 0.5 -0.5 1 -1 3 -3"
first=7
applied=$(awk -v first=$first -v count=$(echo $phases | wc -w) '
    /^vfb_src / { on = 1 }
    on { text = text " " $0 }
    on && /\)$/ { on = 0 }
    END {
        gsub(/[+()]/, " ", text)
        n = split(text, word, " ")
        for (i = 7; i <= n; i += 8) {
            k = (i - 7) / 8
            if (k < first || k >= first + count) continue
            t = word[i]; sub(/n$/, "", t)
            printf "%s%g", (k > first ? " " : ""), (t - 2 - 4 * k) * 1000
        }
    }' "$root/benches/pump/lock.sp")
if [ "$applied" != "$phases" ]; then
    echo "lock.sp's fb source carries the phase errors $applied" >&2
    exit 1
fi

# pump alone with vprop held, one segment a level
includes > setup.sp
deck held

names="v045 v040 boost rest v035 v030 v025 off"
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

# park switch off, from the settled bias
{
    includes
    for node in $bias_nodes; do
        echo ".param b_$node=$(pick b_$node held.log)"
    done
} > setup.sp

deck park_off
need park_off.log i_park
say park_leak_na "$(awk -v a="$(pick i_park park_off.log)" 'BEGIN { printf "%.4f", (a < 0 ? -a : a) * 1e9 }')"

# whole proportional path in lock, from the settled bias
deck lock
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

# first comparison after the close, and again after an open spell
deck first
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
