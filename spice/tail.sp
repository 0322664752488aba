* tail
.subckt tail vprop idac ibias vring vdd vss

* base current
Nmn1 ibias ibias vss vss nmos_lvt l=20n nfin=2 $ diode for the 10 ua bias
Nmn2 pg ibias vss vss nmos_lvt l=20n nfin=16 $ eight times the bias into the pmos diode
Nmp1 pg pg vdd vdd pmos_lvt l=40n nfin=64 $ wide diode keeps pg near 0.35 v so the trim leg stays saturated, long to match the outputs
Nmp2 vring pg vdd vdd pmos_lvt l=40n nfin=2214 $ ring base current, wide and long for headroom and output resistance at ss

* proportional trim
Nmn3 pg vprop trim vss nmos_slvt l=20n nfin=8 $ slvt conducts down to vprop = 0.25 v
rtrim trim vss {2.4k*res_scale}

* dac current
Nmp4 idac idac vdd vdd pmos_lvt l=40n nfin=64 $ same density as the base diode at full scale
Nmp3 vring idac vdd vdd pmos_lvt l=40n nfin=760 $ full scale moves the ring by about 1.7 band steps

cw1 pg vss {0.15f*wire_scale}
cw2 trim vss {0.15f*wire_scale}
cw3 vring vss {0.15f*wire_scale}
.ends
