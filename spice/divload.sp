* divload
.subckt divload clk vdd vss

* the clocked devices of tspc23 as it sits held in reset (rst and clr high, set, p and mod_in low).
* a net that the cell's other devices hold at a rail in reset is tied to that rail here, and every
* net that only a clocked device reaches keeps its wire load

* toggle flop: a1 held low by Nmn11 and q1b high by Nmp15
Nmp12 vss clk x1 vdd pmos_rvt l=20n nfin=2 $ as tspc23 Nmp12
Nmp13 w1 clk vdd vdd pmos_rvt l=20n nfin=2 $ as tspc23 Nmp13
Nmn13 y1 clk vss vss nmos_rvt l=20n nfin=2 $ as tspc23 Nmn13
Nmn15 vdd clk z1 vss nmos_rvt l=20n nfin=2 $ as tspc23 Nmn15

* delay flop: x2 held high by Nmp21, y2 low through Nmn22 to the cleared b2, q2b high by Nmp25
Nmp22 a2 clk vdd vdd pmos_rvt l=20n nfin=2 $ as tspc23 Nmp22
Nmp23 w2 clk vdd vdd pmos_rvt l=20n nfin=2 $ as tspc23 Nmp23
Nmn23 vss clk vss vss nmos_rvt l=20n nfin=2 $ as tspc23 Nmn23
Nmn25 vdd clk z2 vss nmos_rvt l=20n nfin=2 $ as tspc23 Nmn25

* mod_out flop: x3 held high by Nmp31, y3 low through Nmn32 to the cleared b3, mod_outb high by Nmp35
Nmp32 a3 clk vdd vdd pmos_rvt l=20n nfin=2 $ as tspc23 Nmp32
Nmp33 w3 clk vdd vdd pmos_rvt l=20n nfin=2 $ as tspc23 Nmp33
Nmn33 vss clk vss vss nmos_rvt l=20n nfin=2 $ as tspc23 Nmn33
Nmn35 vdd clk z3 vss nmos_rvt l=20n nfin=2 $ as tspc23 Nmn35

cw1 x1 vss {0.15f*wire_scale}
cw2 w1 vss {0.15f*wire_scale}
cw3 y1 vss {0.15f*wire_scale}
cw4 z1 vss {0.15f*wire_scale}
cw5 a2 vss {0.15f*wire_scale}
cw6 w2 vss {0.15f*wire_scale}
cw7 z2 vss {0.15f*wire_scale}
cw8 a3 vss {0.15f*wire_scale}
cw9 w3 vss {0.15f*wire_scale}
cw10 z3 vss {0.15f*wire_scale}
.ends
