ring_mismatch bench, bias settle
.include setup.sp
.param wire_scale=1
.options method=trap rshunt=1e12
vdd vdd 0 pwl(0 0 1n {vdd})

* reference periodic from t = 0 through the pins' 100 ohm and 20 ff
vref refsrc 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref refsrc ref_in {100*res_scale}
cref ref_in 0 {20f*cap_scale}
xrefbuf ref_in ref vdd 0 refbuf
xbias ref ibias_cp bias_dac bias_tail vrest vlow vdd 0 bias
ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=4 $ the pump's input diode

* the dac at word 0 and the tail, with a resistor in place of the ring
vsdac bias_dac ibias_dac 0
vstail bias_tail ibias_tail 0
vcode code 0 0
xidac code code code code code code code code code code idac ibias_dac vdd 0 idac
bprop vprop 0 v = v(vrest)
xtail vprop idac ibias_tail vring vdd 0 tail
rring vring 0 {100*res_scale}

.csparam tstop=tstop
.csparam tfrom=tfrom
.control
set filetype=ascii
tran 4p $&tstop $&tfrom 4p uic
meas tran tailbias avg i(vstail) from=$&tfrom to=$&tstop
meas tran dacbias avg i(vsdac) from=$&tfrom to=$&tstop
meas tran restv avg v(vrest) from=$&tfrom to=$&tstop
echo "bias $&tailbias $&dacbias $&restv"
write bias.raw
.endc
.end
