* behavioural reference buffer
.subckt refbuf ref_in ref vdd vss
bsq sq vss v = v(vdd,vss)*0.5*(1+tanh(80*(v(ref_in,vss)-0.5*v(vdd,vss))))
rout sq ref 1k
cout ref vss 5f
.ends
