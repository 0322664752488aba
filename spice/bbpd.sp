* bbpd
.subckt bbpd fb ref late vdd vss

* threshold for ref
* the threshold sits at 0.65 vdd, where the vth side of the pair is well above threshold. at vdd/2
* that side was weak, the strongarm kept sampling for about 35 ps after the fb edge, and the delay
* that cancelled it could not follow the corners
rth1 vdd vth {28k*res_scale}
rth2 vth vss {52k*res_scale}
cth vth vss {20f*cap_scale}

* ref buffer
* its delay cancels the strongarm's aperture, which is about 6 ps after the fb edge at every corner
Nmd1 rd1 ref vdd vdd pmos_rvt l=20n nfin=2 $ two fins, sets the delay with the second stage
Nmd2 rd1 ref vss vss nmos_rvt l=20n nfin=2 $ two fins, sets the delay with the second stage
Nmd3 refd rd1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the four-fin input gate at fanout 2
Nmd4 refd rd1 vss vss nmos_rvt l=20n nfin=2 $ drives the four-fin input gate at fanout 2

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
cw3 refd vss {0.15f*wire_scale}
cw4 tail vss {0.15f*wire_scale}
cw5 dp vss {0.15f*wire_scale}
cw6 dn vss {0.15f*wire_scale}
cw7 outn vss {0.15f*wire_scale}
cw8 outp vss {0.15f*wire_scale}
cw9 late vss {0.15f*wire_scale}
cw10 lateb vss {0.15f*wire_scale}
cw11 sx vss {0.15f*wire_scale}
cw12 sy vss {0.15f*wire_scale}
.ends
