* tspc23
.subckt tspc23 clk mod_in mod_out p out rst clr set vdd vss

* swallow control
Nmpi1 mod_inb mod_in vdd vdd pmos_rvt l=20n nfin=1 $ slow control, minimum
Nmni1 mod_inb mod_in vss vss nmos_rvt l=20n nfin=1 $ slow control, minimum
Nmpi2 pb p vdd vdd pmos_rvt l=20n nfin=1 $ static input, minimum
Nmni2 pb p vss vss nmos_rvt l=20n nfin=1 $ static input, minimum
Nmpc1 mcx pb vdd vdd pmos_rvt l=20n nfin=1 $ settles a cycle early, minimum
Nmpc2 mc mod_inb mcx vdd pmos_rvt l=20n nfin=1 $ settles a cycle early, minimum
Nmnc1 mc pb vss vss nmos_rvt l=20n nfin=1 $ settles a cycle early, minimum
Nmnc2 mc mod_inb vss vss nmos_rvt l=20n nfin=1 $ settles a cycle early, minimum

* next state d1 = not(q1 + q2 mc)
Nmpa1 ax q1 vdd vdd pmos_rvt l=20n nfin=2 $ in the toggle loop, two fins for setup at 8.5 ghz
Nmpa2 d1 q2 ax vdd pmos_rvt l=20n nfin=2 $ in the toggle loop
Nmpa3 d1 mc ax vdd pmos_rvt l=20n nfin=2 $ parallel to q2, same size
Nmna1 d1 q1 vss vss nmos_rvt l=20n nfin=1 $ single device pulls down alone
Nmna2 d1 q2 ay vss nmos_rvt l=20n nfin=2 $ stack of two
Nmna3 ay mc vss vss nmos_rvt l=20n nfin=2 $ stack of two

* toggle flop, q1b sampled from d1
Nmp11 x1 d1 vdd vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmp12 a1 clk x1 vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmn11 a1 d1 vss vss nmos_rvt l=20n nfin=1 $ single nmos
Nmp13 w1 clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmp14 b1 rst w1 vdd pmos_rvt l=20n nfin=2 $ reset cut, as wide as the precharge device
Nmn12 b1 a1 y1 vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmn13 y1 clk vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmn14 b1 rst vss vss nmos_rvt l=20n nfin=1 $ reset only
Nmp15 q1b b1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the q1 inverter and the next flop
Nmn15 q1b clk z1 vss nmos_rvt l=20n nfin=2 $ stack of two
Nmn16 z1 b1 vss vss nmos_rvt l=20n nfin=2 $ stack of two

* q1 and the next cell clock
Nmpq1 q1 q1b vdd vdd pmos_rvt l=20n nfin=3 $ drives the next cell clock and the loop gates
Nmnq1 q1 q1b vss vss nmos_rvt l=20n nfin=2 $ drives the next cell clock and the loop gates
Nmpo1 out q1b vdd vdd pmos_rvt l=20n nfin=3 $ own driver keeps the next cell load off the loop
Nmno1 out q1b vss vss nmos_rvt l=20n nfin=2 $ own driver keeps the next cell load off the loop

* delay flop, q2b sampled from q1
* set only pulls q2b and mod_outb low and leaves b2 and b3 to precharge, so it must be
* asserted while clk is low, which holds in cells whose clock comes from a cleared q1
Nmp21 x2 q1 vdd vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmp22 a2 clk x2 vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmn21 a2 q1 vss vss nmos_rvt l=20n nfin=1 $ single nmos
Nmp23 w2 clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmp24 b2 clr w2 vdd pmos_rvt l=20n nfin=2 $ reset cut, as wide as the precharge device
Nmn22 b2 a2 y2 vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmn23 y2 clk vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmn24 b2 clr vss vss nmos_rvt l=20n nfin=1 $ reset only
Nmp25 q2b b2 vdd vdd pmos_rvt l=20n nfin=2 $ drives two gates
Nmn25 q2b clk z2 vss nmos_rvt l=20n nfin=2 $ stack of two
Nmn26 z2 b2 vss vss nmos_rvt l=20n nfin=2 $ stack of two
Nmn27 q2b set vss vss nmos_rvt l=20n nfin=1 $ preset only
Nmpq2 q2 q2b vdd vdd pmos_rvt l=20n nfin=2 $ in the toggle loop
Nmnq2 q2 q2b vss vss nmos_rvt l=20n nfin=1 $ in the toggle loop

* end of cycle d3 = mod_in q2
Nmpm1 mx q2b vdd vdd pmos_rvt l=20n nfin=2 $ stacked pmos nor
Nmpm2 d3 mod_inb mx vdd pmos_rvt l=20n nfin=2 $ stacked pmos nor
Nmnm1 d3 q2b vss vss nmos_rvt l=20n nfin=1 $ single nmos
Nmnm2 d3 mod_inb vss vss nmos_rvt l=20n nfin=1 $ single nmos

* mod_out flop
Nmp31 x3 d3 vdd vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmp32 a3 clk x3 vdd pmos_rvt l=20n nfin=2 $ stacked pmos precharge path
Nmn31 a3 d3 vss vss nmos_rvt l=20n nfin=1 $ single nmos
Nmp33 w3 clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a cycle
Nmp34 b3 clr w3 vdd pmos_rvt l=20n nfin=2 $ reset cut, as wide as the precharge device
Nmn32 b3 a3 y3 vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmn33 y3 clk vss vss nmos_rvt l=20n nfin=2 $ fast discharge keeps the output glitch short
Nmn34 b3 clr vss vss nmos_rvt l=20n nfin=1 $ reset only
Nmp35 mod_outb b3 vdd vdd pmos_rvt l=20n nfin=2 $ drives one inverter
Nmn35 mod_outb clk z3 vss nmos_rvt l=20n nfin=2 $ stack of two
Nmn36 z3 b3 vss vss nmos_rvt l=20n nfin=2 $ stack of two
Nmn37 mod_outb set vss vss nmos_rvt l=20n nfin=1 $ preset only
Nmpq3 mod_out mod_outb vdd vdd pmos_rvt l=20n nfin=2 $ drives the previous cell or the retiming flop
Nmnq3 mod_out mod_outb vss vss nmos_rvt l=20n nfin=1 $ drives the previous cell or the retiming flop

cw1 mod_inb vss {0.15f*wire_scale}
cw2 pb vss {0.15f*wire_scale}
cw3 mcx vss {0.15f*wire_scale}
cw4 mc vss {0.15f*wire_scale}
cw5 ax vss {0.15f*wire_scale}
cw6 ay vss {0.15f*wire_scale}
cw7 d1 vss {0.15f*wire_scale}
cw8 x1 vss {0.15f*wire_scale}
cw9 a1 vss {0.15f*wire_scale}
cw10 w1 vss {0.15f*wire_scale}
cw11 b1 vss {0.15f*wire_scale}
cw12 y1 vss {0.15f*wire_scale}
cw13 z1 vss {0.15f*wire_scale}
cw14 q1b vss {0.15f*wire_scale}
cw15 q1 vss {0.15f*wire_scale}
cw16 out vss {0.15f*wire_scale}
cw17 x2 vss {0.15f*wire_scale}
cw18 a2 vss {0.15f*wire_scale}
cw19 w2 vss {0.15f*wire_scale}
cw20 b2 vss {0.15f*wire_scale}
cw21 y2 vss {0.15f*wire_scale}
cw22 z2 vss {0.15f*wire_scale}
cw23 q2b vss {0.15f*wire_scale}
cw24 q2 vss {0.15f*wire_scale}
cw25 mx vss {0.15f*wire_scale}
cw26 d3 vss {0.15f*wire_scale}
cw27 x3 vss {0.15f*wire_scale}
cw28 a3 vss {0.15f*wire_scale}
cw29 w3 vss {0.15f*wire_scale}
cw30 b3 vss {0.15f*wire_scale}
cw31 y3 vss {0.15f*wire_scale}
cw32 z3 vss {0.15f*wire_scale}
cw33 mod_outb vss {0.15f*wire_scale}
cw34 mod_out vss {0.15f*wire_scale}
.ends
