* div
.subckt div clk ratio2 ratio1 ratio0 rst fb vdd vss

* modulus chain, n = 16 + ratio
xc1 clk mod1 mod0 ratio0 c2 rst vdd vss tspc23
xc2 c2 mod2 mod1 ratio1 c3 rst vdd vss tspc23
xc3 c3 mod3 mod2 ratio2 c4 rst vdd vss tspc23
xc4 c4 vdd mod3 vss c5 rst vdd vss tspc23

* retiming flop
* it samples the second cell's mod_out, which is two clock-to-q delays behind clk and
* two to three input cycles wide, so fb is launched by clk alone and its pulse is wide enough for the bbpd
Nmpr1 xr mod1 vdd vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmpr2 ar clk xr vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmnr1 ar mod1 vss vss nmos_rvt l=20n nfin=1 $ single nmos
Nmpr3 wr clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmpr4 br rst wr vdd pmos_rvt l=20n nfin=2 $ reset cut, as wide as the precharge device
Nmnr2 br ar yr vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmnr3 yr clk vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmnr4 br rst vss vss nmos_rvt l=20n nfin=1 $ reset only
Nmpr5 fbb br vdd vdd pmos_rvt l=20n nfin=2 $ drives the fb driver
Nmnr5 fbb clk zr vss nmos_rvt l=20n nfin=2 $ stack of two
Nmnr6 zr br vss vss nmos_rvt l=20n nfin=2 $ stack of two

* fb driver
Nmpf1 fb fbb vdd vdd pmos_rvt l=20n nfin=4 $ pfd, bbpd clock and a logic inverter, near 3 ff
Nmnf1 fb fbb vss vss nmos_rvt l=20n nfin=3 $ pfd, bbpd clock and a logic inverter, near 3 ff

cw1 mod0 vss {0.15f*wire_scale}
cw2 mod1 vss {0.15f*wire_scale}
cw3 mod2 vss {0.15f*wire_scale}
cw4 mod3 vss {0.15f*wire_scale}
cw5 c2 vss {0.15f*wire_scale}
cw6 c3 vss {0.15f*wire_scale}
cw7 c4 vss {0.15f*wire_scale}
cw8 c5 vss {0.15f*wire_scale}
cw9 xr vss {0.15f*wire_scale}
cw10 ar vss {0.15f*wire_scale}
cw11 wr vss {0.15f*wire_scale}
cw12 br vss {0.15f*wire_scale}
cw13 yr vss {0.15f*wire_scale}
cw14 zr vss {0.15f*wire_scale}
cw15 fbb vss {0.15f*wire_scale}
cw16 fb vss {0.15f*wire_scale}
.ends
