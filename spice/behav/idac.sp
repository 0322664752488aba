* behavioural current dac, 0.1 ua a code
.subckt idac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias vdd vss
rbias ibias vss 30k
bdac idac vss i = 0.1u*cap_scale*(512*u(v(code9)-0.35)+256*u(v(code8)-0.35)+128*u(v(code7)-0.35)+64*u(v(code6)-0.35)+32*u(v(code5)-0.35)+16*u(v(code4)-0.35)+8*u(v(code3)-0.35)+4*u(v(code2)-0.35)+2*u(v(code1)-0.35)+u(v(code0)-0.35))
.ends
