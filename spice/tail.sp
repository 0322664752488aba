* tail
.subckt tail vprop idac ibias vring vdd vss

* base reference
Nmn1 ibias ibias vss vss nmos_lvt l=40n nfin=6 $ diode for the bias's 10 ua, long against flicker
Nmn2 idac ibias vss vss nmos_lvt l=40n nfin=205 $ 34 times the bias, so the dac's full scale is 0.3 of the base

* base and dac in one diode
* the dac sinks straight from the diode node, so the trim below scales base and dac alike
Nmp1 idac idac vdd vdd pmos_lvt l=40n nfin=200 $ 1.5 to 2 ua a fin puts the node low enough for the trim pair to stay saturated
Nmp2 vring idac vdd vdd pmos_lvt l=40n nfin=2580 $ 12.9 times the diode, long and wide for headroom and output resistance at ss

* proportional trim
* a copy of the diode current is split by vprop against mid-supply, and the share on the vprop side
* is fed back into the diode node, so vprop moves the ring current by a fraction of itself
Nmt ts idac vdd vdd pmos_rvt l=40n nfin=212 $ rvt from an lvt diode, so its share rises with temperature (0.17 at ff, 0.29 at tt, 0.43 at ss) and offsets the pair's falling gm/id
Nma idac vprop ts vdd pmos_lvt l=40n nfin=340 $ weak inversion for a steep split, lvt lifts ts above the diode node
Nmb vss vmid ts vdd pmos_lvt l=40n nfin=340 $ matches nma
rmid1 vdd vmid {50k*res_scale}
rmid2 vmid vss {50k*res_scale}

cw1 idac vss {0.15f*wire_scale}
cw2 ts vss {0.15f*wire_scale}
cw3 vring vss {0.15f*wire_scale}
cw4 vmid vss {0.15f*wire_scale}
.ends
