* div
.subckt div clk ratio2 ratio1 ratio0 rst fb vdd vss

* modulus chain, n = 16 + ratio
* the upper two cells leave reset with q2 and mod_out set, so the first count after rst
* falls already holds the swallow cycles and fb rises n input cycles after release
xc1 clk mod1 mod0 ratio0 c2 rst rst vss vdd vss tspc23
xc2 c2 mod2 mod1 ratio1 c3 rst rst vss vdd vss tspc23
xc3 c3 mod3 mod2 ratio2 c4 rst vss rst vdd vss tspc23
xc4 c4 vdd mod3 vss c5 rst vss rst vdd vss tspc23

* end of count, mod0 and not mod3
* the preset state gives one early mod0 pulse while mod3 is still high, and mod3b masks it.
* in steady state mod3 is low during every mod0 pulse and settles at least three cycles before it
Nmpm1 mod3b mod3 vdd vdd pmos_rvt l=20n nfin=1 $ static mask, minimum
Nmnm1 mod3b mod3 vss vss nmos_rvt l=20n nfin=1 $ static mask, minimum

* hold flop, keeps fb high a second cycle
Nmph1 xh mod0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pmos pair for the and
Nmph2 xh mod3b vdd vdd pmos_rvt l=20n nfin=2 $ parallel pmos pair for the and
Nmph3 ah clk xh vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmnh1 ah mod0 uh vss nmos_rvt l=20n nfin=2 $ stack of two
Nmnh2 uh mod3b vss vss nmos_rvt l=20n nfin=2 $ stack of two
Nmph4 wh clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmph5 bh rst wh vdd pmos_rvt l=20n nfin=2 $ reset cut, as wide as the precharge device
Nmnh3 bh ah yh vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmnh4 yh clk vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmnh5 bh rst vss vss nmos_rvt l=20n nfin=1 $ reset only
Nmph6 holdb bh vdd vdd pmos_rvt l=20n nfin=2 $ drives one inverter
Nmnh6 holdb clk zh vss nmos_rvt l=20n nfin=2 $ stack of two
Nmnh7 zh bh vss vss nmos_rvt l=20n nfin=2 $ stack of two
Nmph7 hold holdb vdd vdd pmos_rvt l=20n nfin=2 $ drives the retiming flop input
Nmnh8 hold holdb vss vss nmos_rvt l=20n nfin=1 $ drives the retiming flop input

* retiming flop, fb = (mod0 and mod3b) or hold
Nmpr1 vr hold vdd vdd pmos_rvt l=20n nfin=3 $ three-high pmos stack, precharge within half a cycle
Nmpr2 xr mod0 vr vdd pmos_rvt l=20n nfin=3 $ three-high pmos stack, precharge within half a cycle
Nmpr3 xr mod3b vr vdd pmos_rvt l=20n nfin=3 $ parallel to mod0, same size
Nmpr4 ar clk xr vdd pmos_rvt l=20n nfin=3 $ three-high pmos stack, precharge within half a cycle
Nmnr1 ar hold vss vss nmos_rvt l=20n nfin=1 $ single nmos
Nmnr2 ar mod0 ur vss nmos_rvt l=20n nfin=2 $ stack of two
Nmnr3 ur mod3b vss vss nmos_rvt l=20n nfin=2 $ stack of two
Nmpr5 wr clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmpr6 br rst wr vdd pmos_rvt l=20n nfin=2 $ reset cut, as wide as the precharge device
Nmnr4 br ar yr vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmnr5 yr clk vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmnr6 br rst vss vss nmos_rvt l=20n nfin=1 $ reset only
Nmpr7 fbb br vdd vdd pmos_rvt l=20n nfin=2 $ drives the fb driver
Nmnr7 fbb clk zr vss nmos_rvt l=20n nfin=2 $ stack of two
Nmnr8 zr br vss vss nmos_rvt l=20n nfin=2 $ stack of two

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
cw9 mod3b vss {0.15f*wire_scale}
cw10 xh vss {0.15f*wire_scale}
cw11 ah vss {0.15f*wire_scale}
cw12 uh vss {0.15f*wire_scale}
cw13 wh vss {0.15f*wire_scale}
cw14 bh vss {0.15f*wire_scale}
cw15 yh vss {0.15f*wire_scale}
cw16 zh vss {0.15f*wire_scale}
cw17 holdb vss {0.15f*wire_scale}
cw18 hold vss {0.15f*wire_scale}
cw19 vr vss {0.15f*wire_scale}
cw20 xr vss {0.15f*wire_scale}
cw21 ar vss {0.15f*wire_scale}
cw22 ur vss {0.15f*wire_scale}
cw23 wr vss {0.15f*wire_scale}
cw24 br vss {0.15f*wire_scale}
cw25 yr vss {0.15f*wire_scale}
cw26 zr vss {0.15f*wire_scale}
cw27 fbb vss {0.15f*wire_scale}
cw28 fb vss {0.15f*wire_scale}
.ends
