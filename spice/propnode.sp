* propnode
.subckt propnode vprop vrest vlow park vdd vss

* loop filter
rprop vprop vrest {3.3k*res_scale} $ icp*r*kp for about 4.5 mhz of bandwidth at typical, boosted hold lag under 0.25 period
cprop vprop vss {0.8p*cap_scale}

* park switch
Nmpi park_n park vdd vdd pmos_rvt l=20n nfin=2 $ slow control, settles in a few hundred ps
Nmni park_n park vss vss nmos_rvt l=20n nfin=2 $ slow control, settles in a few hundred ps
Nmsn vprop park vlow vss nmos_lvt l=20n nfin=40 $ with the pmos 300 ohm at ss, the 3.3k then leaves under 1 mv
Nmsp vprop park_n vlow vdd pmos_lvt l=20n nfin=40 $ lvt leaks about 10 pa a fin at ss, far under 1 na

cw1 park_n vss {0.15f*wire_scale}
cw2 vprop vss {0.15f*wire_scale}
.ends
