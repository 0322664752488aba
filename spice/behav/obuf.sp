* behavioural output buffer
.subckt obuf in out vdd vss
bsq sq vss v = v(vdd,vss)*0.5*(1+tanh(60*(v(in,vss)-0.25)))
rout sq out 500
.ends
