. benches/common.sh
setup_run

level=$(echo "$SIGNOFF_VDD" | awk '{print $1 / 2}')

# one deck at input frequency $1 (GHz), dividers at ratio 0 and 4 side by side
deck() {
    ghz=$1
    name=div_$(echo "$ghz" | tr . p)
    period=$(awk -v f="$ghz" 'BEGIN {printf "%.6g", 1e-9 / f}')
    release=$(awk -v t="$period" 'BEGIN {printf "%.6g", 2.3 * t}')
    stop=$(awk -v t="$period" 'BEGIN {printf "%.6g", 44 * t}')
    # 3 ps at most: at ff a 4 ps step across the swallow edges sends newton off, and every retry
    # from there fails down to a 5e-24 s step
    step=$(awk -v t="$period" 'BEGIN {s = t / 50; if (s > 3e-12) s = 3e-12; printf "%.6g", s}')
    cat > "$name.sp" <<DECK
div bench at $ghz GHz
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include kit.sp
.include $root/spice/div.sp
.param wire_scale=1
vdd vdd 0 {vdd}
.options method=trap xmu=0.45

* input clock, 100 ohm source and 20 ps edges, one obuf for each divider
vsrc src 0 pulse(0 {vdd} 0 20p 20p {$period/2-20p} $period)
rsrc src clkin 100
xbuf0 clkin clk0 vdd 0 obuf
xbuf4 clkin clk4 vdd 0 obuf

* ratio and rst from the logic through kit inverters
vlow logic_low 0 0
vhigh logic_high 0 {vdd}
vrst rstn 0 pwl(0 0 $release 0 {$release+20p} {vdd})
xi0r2 0 vdd logic_high r0b2 INVx1_ASAP7_75t_R
xi0r1 0 vdd logic_high r0b1 INVx1_ASAP7_75t_R
xi0r0 0 vdd logic_high r0b0 INVx1_ASAP7_75t_R
xi4r2 0 vdd logic_low r4b2 INVx1_ASAP7_75t_R
xi4r1 0 vdd logic_high r4b1 INVx1_ASAP7_75t_R
xi4r0 0 vdd logic_high r4b0 INVx1_ASAP7_75t_R
xirst 0 vdd rstn rst INVx1_ASAP7_75t_R

* dividers on their own supplies for power
vsup0 vdd vdd0 0
vsup4 vdd vdd4 0
xdiv0 clk0 r0b2 r0b1 r0b0 rst fb0 vdd0 0 div
xdiv4 clk4 r4b2 r4b1 r4b0 rst fb4 vdd4 0 div

* fb load: pfd and bbpd clock inputs (1 ff estimate) and the logic's kit inverter
cfb0 fb0 0 1f
cfb4 fb4 0 1f
xlf0 0 vdd fb0 fbl0 INVx1_ASAP7_75t_R
xlf4 0 vdd fb4 fbl4 INVx1_ASAP7_75t_R

* the tspc flops have no dc state, and at ff the operating point fails, so every run starts from uic
.ic v(vdd)={vdd}

.control
tran $step $stop 0 $step uic
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(clk0) v(fb0) v(clk4) v(fb4) v(rst) i(vsup0) i(vsup4)
.endc
.end
DECK
    run_spice "$name.sp"
    grep -i 'cpu time\|total analysis' "$name.log" | tail -1 >&2
}

# figures of one divider in the last deck
edges() {
    awk -v clk="v(clk$1)" -v fb="v(fb$1)" -v rst="v(rst)" -v sup="i(vsup$1)" \
        -v level="$level" -v vdd="$SIGNOFF_VDD" -f "$root/benches/div/edges.awk" "$name.txt" || exit 1
}

# both ratios must count right from the first edge on, and a divider without a second fb edge fails
counts() {
    name=div_$(echo "$1" | tr . p)
    ( deck "$1" ) || { echo "$1 GHz: run stopped, counted as a miss" >&2; return 1; }
    a=$(edges 0 2>/dev/null | awk '$1 == "ratio" || $1 == "first" {printf "%s ", $2}')
    b=$(edges 4 2>/dev/null | awk '$1 == "ratio" || $1 == "first" {printf "%s ", $2}')
    echo "$1 GHz: ratio 0 counts and first edge ${a:-none}, ratio 4 ${b:-none}" >&2
    [ "$a" = "16 16 " ] && [ "$b" = "20 20 " ]
}

# nominal 5 ghz
deck 5
edges 0 > r0.txt
edges 4 > r4.txt
awk '$1 == "ratio" {print "div_ratio_r0 = " $2}' r0.txt
awk '$1 == "ratio" {print "div_ratio_r4 = " $2}' r4.txt
awk '$1 == "first" {print "first_edge_cycles_r0 = " $2}' r0.txt
awk '$1 == "first" {print "first_edge_cycles_r4 = " $2}
     $1 == "delay_ps" {print "fb_delay_ps = " $2}
     $1 == "power_uw" {print "div_power_uw = " $2}' r4.txt

# fmax from 8.5 ghz down, else 5 ghz if the nominal run counted right
# the 12 ghz point is left out to keep a corner near five cpu minutes
fmax=$(cat r0.txt r4.txt | awk '$1 == "ratio" || $1 == "first" {n += ($2 == 16 || $2 == 20)} END {print (n == 4 ? 5 : 0)}')
for ghz in 8.5 7; do
    if counts "$ghz"; then fmax=$ghz; break; fi
done
echo "fmax_ghz = $fmax"

# fmin upward from 2.5 ghz
# below 2.5 ghz the runs stop on a timestep error at the clock node soon after rst falls
fmin=
for ghz in 2.5 3.5; do
    if counts "$ghz"; then fmin=$ghz; break; fi
done
[ -n "$fmin" ] || { echo "no passing frequency up to 3.5 GHz" >&2; exit 1; }
echo "fmin_ghz = $fmin"
