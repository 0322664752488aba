* propnode
.subckt propnode vprop vrest vlow park vdd vss

* loop filter
rprop vprop vrest {4.5k*res_scale}
cprop vprop vss {0.8p*cap_scale}

* park switch
Nmpi park_n park vdd vdd pmos_rvt l=20n nfin=2 $ slow control, settles in a few hundred ps
Nmni park_n park vss vss nmos_rvt l=20n nfin=2 $ slow control, settles in a few hundred ps
Nmsn vprop park vlow vss nmos_lvt l=20n nfin=40 $ with the pmos 300 ohm at ss, the 4.5k then leaves 0.7 mv
Nmsp vprop park_n vlow vdd pmos_lvt l=20n nfin=40 $ lvt leaks about 10 pa a fin at ss, far under 1 na

cw1 park_n vss {0.15f*wire_scale}
cw2 vprop vss {0.15f*wire_scale}
.ends
