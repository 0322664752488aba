* park switch leakage
.include setup.sp
.include "kit.sp"
.param wire_scale=1
vdd vdd 0 {vdd}
* trap is damped because with every unit running into the dummy the plain rule stalled
* on a reference edge with a step of 1e-24 s
.options method=trap xmu=0.45

* reference, 100 ohm and 25 ps edges, and the bias block
vref_src ref_src 0 pulse(0 {vdd} 2n 25p 25p 1.975n 4n)
rref ref_src ref_in 100
xrefbuf ref_in ref vdd 0 refbuf
xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd 0 bias
vicp ibias_cp ibias 0
Nmdac ibias_dac ibias_dac 0 0 nmos_rvt l=40n nfin=100
Nmtail ibias_tail ibias_tail 0 0 nmos_rvt l=40n nfin=4

* park switch off, vprop at its highest with vrest on the same node so that the resistor carries nothing
Nmcp ibias ibias 0 0 nmos_rvt l=40n nfin=4
vhold vprop 0 0.45
vshort vprop vrest_park 0
xprop vprop vrest_park vlow park vdd 0 propnode
xipark 0 vdd park_n park INVx1_ASAP7_75t_R
vpark_n park_n 0 {vdd}

* settled bias state from the held deck
.ic v(xbias.refb)={b_refb} v(xbias.reft)={b_reft} v(xbias.nor1s)={b_nor1s} v(xbias.nor1)={b_nor1}
+ v(xbias.ph1b)={b_ph1b} v(xbias.ph1)={b_ph1} v(xbias.nor2s)={b_nor2s} v(xbias.nor2)={b_nor2}
+ v(xbias.ph2b)={b_ph2b} v(xbias.ph2)={b_ph2} v(xbias.src)={b_src} v(xbias.swa)={b_swa}
+ v(xbias.swb)={b_swb} v(xbias.nb)={b_nb} v(xbias.pb)={b_pb} v(xbias.st)={b_st}
+ v(xbias.pf1)={b_pf1} v(xbias.pf2)={b_pf2} v(xbias.pf)={b_pf} v(ibias_cp)={b_ibias_cp}
+ v(ibias_dac)={b_ibias_dac} v(ibias_tail)={b_ibias_tail} v(vrest)={b_vrest} v(vlow)={b_vlow}
+ v(xbias.nr)={b_nr} v(xbias.pr)={b_pr} v(xbias.srcr)={b_srcr} v(xbias.str)={b_str}
+ v(xbias.vtap)={b_vtap} v(xbias.btail)={b_btail} v(xbias.bm)={b_bm} v(xbias.bo)={b_bo}
.tran 5p 14n
.meas tran i_park avg i(vhold) from=10n to=14n
.end
