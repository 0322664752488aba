* bias bench
.include setup.sp
.include kit.sp
.param wire_scale=1
vdd vdd 0 pwl(0 0 1n {vdd})

vref ref_src 0 pulse(0 {vdd} 2n 25p 25p 1.975n 4n)
rref ref_src ref_in 100
xrefbuf ref_in ref vdd 0 refbuf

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
echo "ibias_tail_ua = $&tail" > figures.txt
echo "ibias_cp_ua = $&cp" >> figures.txt
echo "ibias_dac_ua = $&dac" >> figures.txt
echo "tail_max = $&tail_max" >> figures.txt
echo "tail_min = $&tail_min" >> figures.txt
echo "vrest_v = $&rest" >> figures.txt
echo "vlow_v = $&low" >> figures.txt
echo "supply = $&supply" >> figures.txt
echo "supply_v = $&supply_v" >> figures.txt
echo "res_scale = $&res_scale" >> figures.txt
echo "rest_before = $&rest_before" >> figures.txt
echo "rest_up = $&rest_up" >> figures.txt
echo "rest_down = $&rest_down" >> figures.txt
echo "rest_up_max = $&rest_up_max" >> figures.txt
echo "rest_up_min = $&rest_up_min" >> figures.txt
echo "rest_down_max = $&rest_down_max" >> figures.txt
echo "rest_down_min = $&rest_down_min" >> figures.txt
echo "step_up = $&step_up" >> figures.txt
echo "step_down = $&step_down" >> figures.txt
let tail_ua = i(vtail)*1e6
wrdata tail.txt tail_ua
.endc
.end
