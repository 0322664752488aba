#!/bin/sh
. benches/common.sh
setup_run

cat > bias.sp <<DECK
* bias bench
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include kit.sp
.param wire_scale=1
vdd vdd 0 pwl(0 0 1n {vdd})

* refbuf stand-in, two inverters sized as the refbuf block
.subckt refbuf_standin ref_in ref vdd vss
Nmp1 mid ref_in vdd vdd pmos_rvt l=20n nfin=2
Nmn1 mid ref_in vss vss nmos_rvt l=20n nfin=2
Nmp2 ref mid vdd vdd pmos_rvt l=20n nfin=4
Nmn2 ref mid vss vss nmos_rvt l=20n nfin=4
.ends

vref ref_src 0 pulse(0 {vdd} 2n 25p 25p 1.975n 4n)
rref ref_src ref_in 100
xrefbuf ref_in ref vdd 0 refbuf_standin

* corner read back from the deck
vres_scale res_scale_probe 0 {res_scale}

vsupply vdd vdd_bias 0
xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd_bias 0 bias

* receiving diodes as drawn in the pump, dac and tail
vcp ibias_cp cp_in 0
vdac ibias_dac dac_in 0
vtail ibias_tail tail_in 0
Nmcp cp_in cp_in 0 0 nmos_rvt l=40n nfin=4
Nmdac dac_in dac_in 0 0 nmos_rvt l=40n nfin=100
Nmtail tail_in tail_in 0 0 nmos_lvt l=20n nfin=2

* current step into vrest after the bias windows: up by step_ua, then down by twice that
.param step_ua=20
istep 0 step_in pwl(0 0 400n 0 400.1n {step_ua*1u} 440n {step_ua*1u} 440.1n {-step_ua*1u})
vstep step_in vrest 0

* damp the trapezoidal rule, whose point-to-point ringing on the measured currents
* is larger than the ripple and lsb read here
.options method=trap reltol=1e-5 xmu=0.45
.control
set wr_singlescale
set wr_vecnames
tran 3p 480n 0 3p
meas tran tail avg i(vtail) from=300n to=400n
meas tran cp avg i(vcp) from=300n to=400n
meas tran dac avg i(vdac) from=300n to=400n
meas tran tail_max max i(vtail) from=300n to=400n
meas tran tail_min min i(vtail) from=300n to=400n
meas tran rest avg v(vrest) from=300n to=400n
meas tran low avg v(vlow) from=300n to=400n
meas tran supply avg i(vsupply) from=300n to=400n
meas tran supply_v avg v(vdd) from=300n to=400n
meas tran res_scale avg v(res_scale_probe) from=300n to=400n
meas tran rest_before avg v(vrest) from=380n to=400n
meas tran rest_up avg v(vrest) from=430n to=440n
meas tran rest_down avg v(vrest) from=470n to=480n
meas tran rest_up_max max v(vrest) from=400n to=440n
meas tran rest_up_min min v(vrest) from=400n to=440n
meas tran rest_down_max max v(vrest) from=440n to=480n
meas tran rest_down_min min v(vrest) from=440n to=480n
meas tran step_up avg i(vstep) from=430n to=440n
meas tran step_down avg i(vstep) from=470n to=480n
echo "ibias_tail_ua = \$&tail" > figures.txt
echo "ibias_cp_ua = \$&cp" >> figures.txt
echo "ibias_dac_ua = \$&dac" >> figures.txt
echo "tail_max = \$&tail_max" >> figures.txt
echo "tail_min = \$&tail_min" >> figures.txt
echo "vrest_v = \$&rest" >> figures.txt
echo "vlow_v = \$&low" >> figures.txt
echo "supply = \$&supply" >> figures.txt
echo "supply_v = \$&supply_v" >> figures.txt
echo "res_scale = \$&res_scale" >> figures.txt
echo "rest_before = \$&rest_before" >> figures.txt
echo "rest_up = \$&rest_up" >> figures.txt
echo "rest_down = \$&rest_down" >> figures.txt
echo "rest_up_max = \$&rest_up_max" >> figures.txt
echo "rest_up_min = \$&rest_up_min" >> figures.txt
echo "rest_down_max = \$&rest_down_max" >> figures.txt
echo "rest_down_min = \$&rest_down_min" >> figures.txt
echo "step_up = \$&step_up" >> figures.txt
echo "step_down = \$&step_down" >> figures.txt
let tail_ua = i(vtail)*1e6
wrdata tail.txt tail_ua
.endc
.end
DECK

rm -f figures.txt tail.txt
run_spice bias.sp
for name in ibias_tail_ua ibias_cp_ua ibias_dac_ua tail_max tail_min vrest_v vlow_v supply supply_v res_scale \
    rest_before rest_up rest_down rest_up_max rest_up_min rest_down_max rest_down_min step_up step_down; do
    grep -q "^$name = [-+0-9.eE]*\$" figures.txt || { echo "measure $name missing" >&2; exit 1; }
done
[ -s tail.txt ] || { echo "no tail waveform" >&2; exit 1; }

awk '
    { value[$1] = $3 }
    END {
        printf "ibias_tail_ua = %.4f\n", value["ibias_tail_ua"] * 1e6
        printf "ibias_cp_ua = %.4f\n", value["ibias_cp_ua"] * 1e6
        printf "ibias_cp_scaled_ua = %.4f\n", value["ibias_cp_ua"] * value["res_scale"] * 1e6
        printf "ibias_dac_ua = %.4f\n", value["ibias_dac_ua"] * 1e6
        printf "ripple_ppm = %.1f\n", (value["tail_max"] - value["tail_min"]) / value["ibias_tail_ua"] * 1e6
        printf "vrest_v = %.4f\n", value["vrest_v"]
        printf "vlow_v = %.4f\n", value["vlow_v"]
        printf "vrest_mv = %.3f\n", value["vrest_v"] * 1e3
        printf "vlow_mv = %.3f\n", value["vlow_v"] * 1e3
        printf "bias_power_uw = %.2f\n", value["supply"] * value["supply_v"] * 1e6
    }' figures.txt

# last excursion of the tail current outside 1% of its final mean
final=$(awk '$1 == "ibias_tail_ua" { print $3 * 1e6 }' figures.txt)
awk -v final="$final" '
    NR > 1 && ($2 > final * 1.01 || $2 < final * 0.99) { last = $1 }
    END {
        if (last == "" || last > 300e-9) exit 1
        printf "settle_ns = %.1f\n", last * 1e9
    }' tail.txt || { echo "tail current did not settle before the averaging window" >&2; exit 1; }

# vrest's source impedance from the step, at dc and at the worst point of 40 ns after each edge
# the step is read back as applied, and the worst is a share of the proportional node's r
awk '
    function abs(x) { return x < 0 ? -x : x }
    function worst(a, b) { return a > b ? a : b }
    { value[$1] = $3 }
    END {
        up = value["step_up"]; down = value["step_down"]
        # the step is taken as pushing into vrest whatever sign i() reads, and the dc response
        # must confirm the direction
        if (up * down >= 0 || abs(up) < 1e-6 || abs(down) < 1e-6) exit 1
        up = abs(up); down = -abs(down)
        before = value["rest_before"]; after_up = value["rest_up"]
        dc_up = (after_up - before) / up
        dc_down = (value["rest_down"] - after_up) / (down - up)
        fast_up = worst(abs(value["rest_up_max"] - before), abs(value["rest_up_min"] - before)) / abs(up)
        fast_down = worst(abs(value["rest_down_max"] - after_up), abs(value["rest_down_min"] - after_up)) / abs(down - up)
        if (dc_up <= 0 || dc_down <= 0) exit 1
        r = 3.3e3 * value["res_scale"]
        all = worst(worst(dc_up, dc_down), worst(fast_up, fast_down))
        printf "vrest_step_ua = %.2f\n", up * 1e6
        printf "vrest_step_back_ua = %.2f\n", down * 1e6
        printf "vrest_dc_ohm = %.1f\n", worst(dc_up, dc_down)
        printf "vrest_worst_ohm = %.1f\n", worst(fast_up, fast_down)
        printf "vrest_impedance_ohm = %.1f\n", all
        printf "vrest_impedance_share = %.4f\n", all / r
    }' figures.txt || { echo "vrest step not applied or impedance not positive" >&2; exit 1; }
