* behavioural ring for closing the loop on behavioural blocks: a quadrature oscillator whose frequency
* follows the tail current, in band b ring_f_lo<b> at tail current ring_i_lo and ring_f_hi<b> at ring_i_hi,
* linear in the current between and beyond, all parameters of the deck that includes it;
* each node has 100 ohm and 50 ff so the buffers see a real edge
.subckt ring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0 bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss
vhold vring vss {ring_hold}
bnon non vss v = u(v(band6)-0.35)+u(v(band5)-0.35)+u(v(band4)-0.35)+u(v(band3)-0.35)+u(v(band2)-0.35)+u(v(band1)-0.35)+u(v(band0)-0.35)
bflo flo vss v = (v(non) > 6.5 ? {ring_f_lo0} : v(non) > 5.5 ? {ring_f_lo1} : v(non) > 4.5 ? {ring_f_lo2} : v(non) > 3.5 ? {ring_f_lo3} : v(non) > 2.5 ? {ring_f_lo4} : v(non) > 1.5 ? {ring_f_lo5} : v(non) > 0.5 ? {ring_f_lo6} : {ring_f_lo7})*1e-9
bfhi fhi vss v = (v(non) > 6.5 ? {ring_f_hi0} : v(non) > 5.5 ? {ring_f_hi1} : v(non) > 4.5 ? {ring_f_hi2} : v(non) > 3.5 ? {ring_f_hi3} : v(non) > 2.5 ? {ring_f_hi4} : v(non) > 1.5 ? {ring_f_hi5} : v(non) > 0.5 ? {ring_f_hi6} : {ring_f_hi7})*1e-9
bfreq freq vss v = v(flo) + (v(fhi) - v(flo)) * (i(vhold) - {ring_i_lo}) / ({ring_i_hi} - {ring_i_lo})
bx vss x i = 2*pi*1e-3*(-v(freq)*v(y) + 0.2*v(freq)*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by vss y i = 2*pi*1e-3*(v(freq)*v(x) + 0.2*v(freq)*(1-v(x)*v(x)-v(y)*v(y))*v(y))
cx x vss 1p
cy y vss 1p
.ic v(x)=1 v(y)=0
bp0 q0 vss v = 0.25+0.25*tanh(20*(v(x)))
rp0 q0 p0 100
cp0 p0 vss 50f
bp45 q45 vss v = 0.25+0.25*tanh(20*(0.7071*v(x)+0.7071*v(y)))
rp45 q45 p45 100
cp45 p45 vss 50f
bp90 q90 vss v = 0.25+0.25*tanh(20*(v(y)))
rp90 q90 p90 100
cp90 p90 vss 50f
bp135 q135 vss v = 0.25+0.25*tanh(20*(-0.7071*v(x)+0.7071*v(y)))
rp135 q135 p135 100
cp135 p135 vss 50f
bp180 q180 vss v = 0.25+0.25*tanh(20*(-v(x)))
rp180 q180 p180 100
cp180 p180 vss 50f
bp225 q225 vss v = 0.25+0.25*tanh(20*(-0.7071*v(x)-0.7071*v(y)))
rp225 q225 p225 100
cp225 p225 vss 50f
bp270 q270 vss v = 0.25+0.25*tanh(20*(-v(y)))
rp270 q270 p270 100
cp270 p270 vss 50f
bp315 q315 vss v = 0.25+0.25*tanh(20*(0.7071*v(x)-0.7071*v(y)))
rp315 q315 p315 100
cp315 p315 vss 50f
.ends
