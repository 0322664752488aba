* behavioural ring: a quadrature oscillator whose frequency follows the tail current and the band
.subckt ring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0 bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss
.param fbottom0=2.8e9 step=1.10 ibottom=4m
vhold vring vss 0.5
bnon non vss v = u(v(band6)-0.35)+u(v(band5)-0.35)+u(v(band4)-0.35)+u(v(band3)-0.35)+u(v(band2)-0.35)+u(v(band1)-0.35)+u(v(band0)-0.35)
bfreq freq vss v = {fbottom0}*pwr({step}, 7-v(non))*i(vhold)/({ibottom}*cap_scale)*1e-9
bx vss x i = 2*pi*1e-3*(-v(freq)*v(y) + 0.2*v(freq)*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by vss y i = 2*pi*1e-3*(v(freq)*v(x) + 0.2*v(freq)*(1-v(x)*v(x)-v(y)*v(y))*v(y))
cx x vss 1p
cy y vss 1p
.ic v(x)=1 v(y)=0
bp0 p0 vss v = 0.25+0.25*tanh(20*(v(x)))
bp45 p45 vss v = 0.25+0.25*tanh(20*(0.7071*v(x)+0.7071*v(y)))
bp90 p90 vss v = 0.25+0.25*tanh(20*(v(y)))
bp135 p135 vss v = 0.25+0.25*tanh(20*(-0.7071*v(x)+0.7071*v(y)))
bp180 p180 vss v = 0.25+0.25*tanh(20*(-v(x)))
bp225 p225 vss v = 0.25+0.25*tanh(20*(-0.7071*v(x)-0.7071*v(y)))
bp270 p270 vss v = 0.25+0.25*tanh(20*(-v(y)))
bp315 p315 vss v = 0.25+0.25*tanh(20*(0.7071*v(x)-0.7071*v(y)))
.ends
