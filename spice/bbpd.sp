* bbpd
.subckt bbpd fb ref late vdd vss

* threshold for ref
* ref is compared against vdd/2 rather than its own complement, because an inverted copy
* arrives one gate delay late and would shift the decision by half of that delay
rth1 vdd vth {40k*res_scale}
rth2 vth vss {40k*res_scale}
cth vth vss {20f*cap_scale}

* ref delay
* the strongarm decides about 34 ps after the fb edge, and ref is delayed by as much to put
* the decision flip near zero phase. a gate chain is used so that the delay follows the corner.
Nmd1 rd1 ref vdd vdd pmos_rvt l=40n nfin=1 $ long channel for delay per stage
Nmd2 rd1 ref vss vss nmos_rvt l=40n nfin=1 $ long channel for delay per stage
Nmd3 rd2 rd1 vdd vdd pmos_rvt l=40n nfin=1 $ long channel for delay per stage
Nmd4 rd2 rd1 vss vss nmos_rvt l=40n nfin=1 $ long channel for delay per stage
Nmd5 rd3 rd2 vdd vdd pmos_rvt l=40n nfin=1 $ long channel for delay per stage
Nmd6 rd3 rd2 vss vss nmos_rvt l=40n nfin=1 $ long channel for delay per stage
Nmd7 refd rd3 vdd vdd pmos_rvt l=40n nfin=1 $ long channel, drives the input gate
Nmd8 refd rd3 vss vss nmos_rvt l=40n nfin=1 $ long channel, drives the input gate

* strongarm, evaluates while fb is high
Nmt1 tail fb vss vss nmos_rvt l=20n nfin=4 $ tail sets the regeneration speed
Nmi1 dp refd tail vss nmos_rvt l=20n nfin=4 $ input pair, wide for gain at the start of evaluation
Nmi2 dn vth tail vss nmos_rvt l=20n nfin=4 $ input pair, matches ref side
Nmx1 outn outp dp vss nmos_rvt l=20n nfin=2 $ cross-coupled nmos
Nmx2 outp outn dn vss nmos_rvt l=20n nfin=2 $ cross-coupled nmos
Nmy1 outn outp vdd vdd pmos_rvt l=20n nfin=2 $ cross-coupled pmos
Nmy2 outp outn vdd vdd pmos_rvt l=20n nfin=2 $ cross-coupled pmos
Nmr1 outn fb vdd vdd pmos_rvt l=20n nfin=1 $ precharge within the low half of fb
Nmr2 outp fb vdd vdd pmos_rvt l=20n nfin=1 $ precharge within the low half of fb
Nmr3 dp fb vdd vdd pmos_rvt l=20n nfin=1 $ clears the internal node memory
Nmr4 dn fb vdd vdd pmos_rvt l=20n nfin=1 $ clears the internal node memory

* sr latch, set by outn low
Nms1 late outn vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up, drives the logic inverter
Nms2 late lateb vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Nms3 late outn sx vss nmos_rvt l=20n nfin=2 $ nand stack of two
Nms4 sx lateb vss vss nmos_rvt l=20n nfin=2 $ nand stack of two
Nms5 lateb outp vdd vdd pmos_rvt l=20n nfin=2 $ same as the late side, keeps outp and outn loads equal
Nms6 lateb late vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Nms7 lateb outp sy vss nmos_rvt l=20n nfin=2 $ nand stack of two
Nms8 sy late vss vss nmos_rvt l=20n nfin=2 $ nand stack of two

cw1 vth vss {0.15f*wire_scale}
cw2 rd1 vss {0.15f*wire_scale}
cw3 rd2 vss {0.15f*wire_scale}
cw4 rd3 vss {0.15f*wire_scale}
cw5 refd vss {0.15f*wire_scale}
cw6 tail vss {0.15f*wire_scale}
cw7 dp vss {0.15f*wire_scale}
cw8 dn vss {0.15f*wire_scale}
cw9 outn vss {0.15f*wire_scale}
cw10 outp vss {0.15f*wire_scale}
cw11 late vss {0.15f*wire_scale}
cw12 lateb vss {0.15f*wire_scale}
cw13 sx vss {0.15f*wire_scale}
cw14 sy vss {0.15f*wire_scale}
.ends
