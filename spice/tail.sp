* tail
.subckt tail vprop idac ibias vring vdd vss

* base reference
Nmn1 ibias ibias vss vss nmos_lvt l=150n nfin=6 $ diode for the bias's 10 ua, as long as nmn2
Nmn2 idac gate vss vss nmos_lvt l=150n nfin=220 $ 37 times the bias, which restores the ring current that the short mirror's drain mismatch gave; 150 nm for a gm/id near 14, which takes 1.5 db off its noise, while 250 nm leaked 3.4 mv across rgate at ss

* gate filter
* every 10 ua device of the bias block sits ahead of this gate, so their white noise, some
* -140 db/hz of the current, is cut here, far below the loop bandwidth
* the resistor's own noise falls as 1/(r c^2) above the corner, so r is large and c only as
* large as the bias's 10 ua can charge within the start-up window
rgate ibias gate {10meg*res_scale} $ 11 khz with cgate, its own noise near -162 db/hz at 5 mhz
cgate gate vss {1.4p*cap_scale} $ the 10 ua charges it in about 55 ns

* base and dac in one diode
* the dac sinks straight from the diode node, so the trim below scales base and dac alike
Nmp1 idac idac vdd vdd pmos_lvt l=40n nfin=200 $ 1.5 to 2 ua a fin puts the node low enough for the trim pair to stay saturated; the largest noise source, but 80 nm with nmp2 and nmt gained under 0.3 db and moved the trim's share
Nmp2 vring idac vdd vdd pmos_lvt l=40n nfin=2580 $ 12.9 times the diode, long and wide for headroom and output resistance at ss

* proportional trim
* a copy of the diode current is split by vprop against mid-supply, and the share on the vprop side
* is fed back into the diode node, so vprop moves the ring current by a fraction of itself
Nmt ts idac vdd vdd pmos_rvt l=40n nfin=212 $ rvt from an lvt diode, so its share rises with temperature (0.17 at ff, 0.29 at tt, 0.43 at ss) and offsets the pair's falling gm/id; noise near -165 db/hz, left as it is
Nma idac vprop ts vdd pmos_lvt l=40n nfin=340 $ weak inversion for a steep split, lvt lifts ts above the diode node; carries a sixth of the diode current, so its noise stays near -166 db/hz
Nmb vss vmid ts vdd pmos_lvt l=40n nfin=340 $ matches nma

* mid-supply reference
* vmid is held to vss as vprop is, so supply ripple does not reach the trim pair as a difference
rmid1 vdd vtap {20k*res_scale} $ a 10 kohm tap charges cmid in 10 ns through the bypass
rmid2 vtap vss {20k*res_scale} $ matches rmid1
rmid vtap vmid {2meg*res_scale} $ 80 khz with cmid, vmid's noise near -166 db/hz at 5 mhz
cmid vmid vss {1p*cap_scale} $ held to vss as cprop holds vprop

* start-up bypass
* a copy of the bias current charges the timer, so the bypass holds for about the same time after
* the bias starts at every corner, whatever cap_scale does to that current and to ctimer alike
* the timer starts at zero under uic as well as on a supply ramp, so a deck that restores only the
* bias block's state still gets the bypass
Nmc1 mirror ibias vss vss nmos_lvt l=150n nfin=1 $ a fin of the diode nmn1, about 1.7 ua
Nmc2 mirror mirror vdd vdd pmos_lvt l=40n nfin=1 $ turns the copy toward vdd
Nmc3 timer mirror vdd vdd pmos_lvt l=40n nfin=1 $ matches nmc2
ctimer timer vss {0.45p*cap_scale} $ releases the bypass near 100 ns after the bias starts, after its overshoot
Nmip start timer vdd vdd pmos_rvt l=20n nfin=1 $ inverter, slow input is harmless here
Nmin start timer vss vss nmos_rvt l=20n nfin=1 $ inverter
Nmsg ibias start gate vss nmos_slvt l=20n nfin=8 $ slvt for a low resistance with 0.3 v of overdrive
Nmsm vtap start vmid vss nmos_slvt l=20n nfin=4 $ slvt, vmid charges in 10 ns from the tap

cw1 idac vss {0.15f*wire_scale}
cw2 ts vss {0.15f*wire_scale}
cw3 vring vss {0.15f*wire_scale}
cw4 vmid vss {0.15f*wire_scale}
cw5 gate vss {0.15f*wire_scale}
cw6 vtap vss {0.15f*wire_scale}
cw7 timer vss {0.15f*wire_scale}
cw8 start vss {0.15f*wire_scale}
cw9 mirror vss {0.15f*wire_scale}
.ends
