* behavioural tail: base and dac currents mirrored into vring, trimmed by vprop
.subckt tail vprop idac ibias vring vdd vss
rbias ibias vss 30k
vsense vdd idac 0.3
.param ibase=4m kdac=8 kprop=1.0
btail vdd vring i = ({ibase}*cap_scale+{kdac}*i(vsense))*(1+{kprop}*(v(vprop)-0.35))
.ends
