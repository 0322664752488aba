* refbuf
.subckt refbuf ref_in ref vdd vss
Nmp1 mid ref_in vdd vdd pmos_rvt l=20n nfin=2 $ light load on the 100 ohm source
Nmn1 mid ref_in vss vss nmos_rvt l=20n nfin=2 $ light load on the 100 ohm source
Nmp2 ref mid vdd vdd pmos_rvt l=20n nfin=4 $ about 14 fins of load, fanout near 3.5
Nmn2 ref mid vss vss nmos_rvt l=20n nfin=4 $ about 14 fins of load, fanout near 3.5
cw1 mid vss {0.15f*wire_scale}
cw2 ref vss {0.15f*wire_scale}
.ends
