* pump current against vprop
.include setup.sp
.include "kit.sp"
.param wire_scale=1
* the supply ramps, and the held vprop with it, because the bias block's operating point at full
* supply needs gmin stepping that fails at ff
vdd vdd 0 pwl(0 0 1n {vdd})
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

* vprop held at one level a 64 ns segment: 0.45, 0.40, vdd/2 boosted, vdd/2, 0.35, 0.30, 0.25, then
* vdd/2 with the pump off
* the first segment starts at 160 ns, because the bias block needs every reference edge from t = 0
* and its currents settle within 1% in about 75 ns at tt
* the levels are ordered for small steps, and each is held 50 ns before its pulses because 20 ns left
* the servo short of a 50 mv step by 0.2 ua of both-on current
vhold vprop 0 pwl(0 0 1n 0.45
+ 160n 0.45 160.5n 0.45
+ 224n 0.45 224.5n 0.40
+ 288n 0.40 288.5n {vdd/2}
+ 352n {vdd/2} 352.5n {vdd/2}
+ 416n {vdd/2} 416.5n 0.35
+ 480n 0.35 480.5n 0.30
+ 544n 0.30 544.5n 0.25
+ 608n 0.25 608.5n {vdd/2})
xcp up upb dn dnb cp_en cp_boost ibias vprop vdd 0 cp

* controls arrive through kit inverters, so each source is the complement
xiup 0 vdd up_n up INVx1_ASAP7_75t_R
xiupb 0 vdd upb_n upb INVx1_ASAP7_75t_R
xidn 0 vdd dn_n dn INVx1_ASAP7_75t_R
xidnb 0 vdd dnb_n dnb INVx1_ASAP7_75t_R
xien 0 vdd en_n cp_en INVx1_ASAP7_75t_R
xiboost 0 vdd boost_n cp_boost INVx1_ASAP7_75t_R

* both sides, up, then dn for 0.4 ns at 52, 54 and 60 ns into each segment, kept short because the
* dummy branch droops by about 25 mv/ns while one side is steered to vprop
* off is cp_en low, with windows of 2 and 4 ns
vup_n up_n 0 pwl(0 {vdd}
+ 212n {vdd} 212.025n 0 212.4n 0 212.425n {vdd} 214n {vdd} 214.025n 0 214.4n 0 214.425n {vdd}
+ 276n {vdd} 276.025n 0 276.4n 0 276.425n {vdd} 278n {vdd} 278.025n 0 278.4n 0 278.425n {vdd}
+ 340n {vdd} 340.025n 0 340.4n 0 340.425n {vdd} 342n {vdd} 342.025n 0 342.4n 0 342.425n {vdd}
+ 404n {vdd} 404.025n 0 404.4n 0 404.425n {vdd} 406n {vdd} 406.025n 0 406.4n 0 406.425n {vdd}
+ 468n {vdd} 468.025n 0 468.4n 0 468.425n {vdd} 470n {vdd} 470.025n 0 470.4n 0 470.425n {vdd}
+ 532n {vdd} 532.025n 0 532.4n 0 532.425n {vdd} 534n {vdd} 534.025n 0 534.4n 0 534.425n {vdd}
+ 596n {vdd} 596.025n 0 596.4n 0 596.425n {vdd} 598n {vdd} 598.025n 0 598.4n 0 598.425n {vdd}
+ 658n {vdd} 658.025n 0 660n 0 660.025n {vdd} 661n {vdd} 661.025n 0 665n 0 665.025n {vdd})
vupb_n upb_n 0 pwl(0 0
+ 212n 0 212.025n {vdd} 212.4n {vdd} 212.425n 0 214n 0 214.025n {vdd} 214.4n {vdd} 214.425n 0
+ 276n 0 276.025n {vdd} 276.4n {vdd} 276.425n 0 278n 0 278.025n {vdd} 278.4n {vdd} 278.425n 0
+ 340n 0 340.025n {vdd} 340.4n {vdd} 340.425n 0 342n 0 342.025n {vdd} 342.4n {vdd} 342.425n 0
+ 404n 0 404.025n {vdd} 404.4n {vdd} 404.425n 0 406n 0 406.025n {vdd} 406.4n {vdd} 406.425n 0
+ 468n 0 468.025n {vdd} 468.4n {vdd} 468.425n 0 470n 0 470.025n {vdd} 470.4n {vdd} 470.425n 0
+ 532n 0 532.025n {vdd} 532.4n {vdd} 532.425n 0 534n 0 534.025n {vdd} 534.4n {vdd} 534.425n 0
+ 596n 0 596.025n {vdd} 596.4n {vdd} 596.425n 0 598n 0 598.025n {vdd} 598.4n {vdd} 598.425n 0
+ 658n 0 658.025n {vdd} 660n {vdd} 660.025n 0 661n 0 661.025n {vdd} 665n {vdd} 665.025n 0)
vdn_n dn_n 0 pwl(0 {vdd}
+ 212n {vdd} 212.025n 0 212.4n 0 212.425n {vdd} 220n {vdd} 220.025n 0 220.4n 0 220.425n {vdd}
+ 276n {vdd} 276.025n 0 276.4n 0 276.425n {vdd} 284n {vdd} 284.025n 0 284.4n 0 284.425n {vdd}
+ 340n {vdd} 340.025n 0 340.4n 0 340.425n {vdd} 348n {vdd} 348.025n 0 348.4n 0 348.425n {vdd}
+ 404n {vdd} 404.025n 0 404.4n 0 404.425n {vdd} 412n {vdd} 412.025n 0 412.4n 0 412.425n {vdd}
+ 468n {vdd} 468.025n 0 468.4n 0 468.425n {vdd} 476n {vdd} 476.025n 0 476.4n 0 476.425n {vdd}
+ 532n {vdd} 532.025n 0 532.4n 0 532.425n {vdd} 540n {vdd} 540.025n 0 540.4n 0 540.425n {vdd}
+ 596n {vdd} 596.025n 0 596.4n 0 596.425n {vdd} 604n {vdd} 604.025n 0 604.4n 0 604.425n {vdd}
+ 658n {vdd} 658.025n 0 660n 0 660.025n {vdd} 667n {vdd} 667.025n 0 671n 0 671.025n {vdd})
vdnb_n dnb_n 0 pwl(0 0
+ 212n 0 212.025n {vdd} 212.4n {vdd} 212.425n 0 220n 0 220.025n {vdd} 220.4n {vdd} 220.425n 0
+ 276n 0 276.025n {vdd} 276.4n {vdd} 276.425n 0 284n 0 284.025n {vdd} 284.4n {vdd} 284.425n 0
+ 340n 0 340.025n {vdd} 340.4n {vdd} 340.425n 0 348n 0 348.025n {vdd} 348.4n {vdd} 348.425n 0
+ 404n 0 404.025n {vdd} 404.4n {vdd} 404.425n 0 412n 0 412.025n {vdd} 412.4n {vdd} 412.425n 0
+ 468n 0 468.025n {vdd} 468.4n {vdd} 468.425n 0 476n 0 476.025n {vdd} 476.4n {vdd} 476.425n 0
+ 532n 0 532.025n {vdd} 532.4n {vdd} 532.425n 0 540n 0 540.025n {vdd} 540.4n {vdd} 540.425n 0
+ 596n 0 596.025n {vdd} 596.4n {vdd} 596.425n 0 604n 0 604.025n {vdd} 604.4n {vdd} 604.425n 0
+ 658n 0 658.025n {vdd} 660n {vdd} 660.025n 0 667n 0 667.025n {vdd} 671n {vdd} 671.025n 0)
ven_n en_n 0 pwl(0 0
+ 160n 0 160.025n 0
+ 224n 0 224.025n 0
+ 288n 0 288.025n 0
+ 352n 0 352.025n 0
+ 416n 0 416.025n 0
+ 480n 0 480.025n 0
+ 544n 0 544.025n 0
+ 608n 0 608.025n {vdd})
vboost_n boost_n 0 pwl(0 {vdd}
+ 160n {vdd} 160.025n {vdd}
+ 224n {vdd} 224.025n {vdd}
+ 288n {vdd} 288.025n 0
+ 352n 0 352.025n {vdd}
+ 416n {vdd} 416.025n {vdd}
+ 480n {vdd} 480.025n {vdd}
+ 544n {vdd} 544.025n {vdd}
+ 608n {vdd} 608.025n {vdd})

* resistor of the proportional node, read back at 50 mv
xprobe rtop rrest vlow 0 vdd 0 propnode
vrtop rtop 0 {vdd/2+50m}
vrrest rrest 0 {vdd/2}

.tran 5p 672n
.meas tran i_bias avg i(vicp) from=160n to=672n
.meas tran i_bias_first avg i(vicp) from=160n to=180n
.meas tran i_bias_last avg i(vicp) from=652n to=672n
.meas tran i_probe avg i(vrtop) from=160n to=672n
* the averages skip the switching edges and end before the dummy droop grows
.meas tran i_both_v045 avg i(vhold) from=212.15n to=212.35n
.meas tran i_up_v045 avg i(vhold) from=214.15n to=214.35n
.meas tran i_dn_v045 avg i(vhold) from=220.15n to=220.35n
.meas tran i_both_v040 avg i(vhold) from=276.15n to=276.35n
.meas tran i_up_v040 avg i(vhold) from=278.15n to=278.35n
.meas tran i_dn_v040 avg i(vhold) from=284.15n to=284.35n
.meas tran i_both_boost avg i(vhold) from=340.15n to=340.35n
.meas tran i_up_boost avg i(vhold) from=342.15n to=342.35n
.meas tran i_dn_boost avg i(vhold) from=348.15n to=348.35n
.meas tran i_both_rest avg i(vhold) from=404.15n to=404.35n
.meas tran i_up_rest avg i(vhold) from=406.15n to=406.35n
.meas tran i_dn_rest avg i(vhold) from=412.15n to=412.35n
.meas tran i_both_v035 avg i(vhold) from=468.15n to=468.35n
.meas tran i_up_v035 avg i(vhold) from=470.15n to=470.35n
.meas tran i_dn_v035 avg i(vhold) from=476.15n to=476.35n
.meas tran i_both_v030 avg i(vhold) from=532.15n to=532.35n
.meas tran i_up_v030 avg i(vhold) from=534.15n to=534.35n
.meas tran i_dn_v030 avg i(vhold) from=540.15n to=540.35n
.meas tran i_both_v025 avg i(vhold) from=596.15n to=596.35n
.meas tran i_up_v025 avg i(vhold) from=598.15n to=598.35n
.meas tran i_dn_v025 avg i(vhold) from=604.15n to=604.35n
.meas tran i_both_off avg i(vhold) from=659n to=659.9n
.meas tran i_up_off avg i(vhold) from=662n to=664.9n
.meas tran i_dn_off avg i(vhold) from=668n to=670.9n
* settled bias state, read while ref is low, for the operating point of the park and lock decks
.meas tran b_refb find v(xbias.refb) at=668.2n
.meas tran b_reft find v(xbias.reft) at=668.2n
.meas tran b_nor1s find v(xbias.nor1s) at=668.2n
.meas tran b_nor1 find v(xbias.nor1) at=668.2n
.meas tran b_ph1b find v(xbias.ph1b) at=668.2n
.meas tran b_ph1 find v(xbias.ph1) at=668.2n
.meas tran b_nor2s find v(xbias.nor2s) at=668.2n
.meas tran b_nor2 find v(xbias.nor2) at=668.2n
.meas tran b_ph2b find v(xbias.ph2b) at=668.2n
.meas tran b_ph2 find v(xbias.ph2) at=668.2n
.meas tran b_src find v(xbias.src) at=668.2n
.meas tran b_swa find v(xbias.swa) at=668.2n
.meas tran b_swb find v(xbias.swb) at=668.2n
.meas tran b_nb find v(xbias.nb) at=668.2n
.meas tran b_pb find v(xbias.pb) at=668.2n
.meas tran b_st find v(xbias.st) at=668.2n
.meas tran b_pf1 find v(xbias.pf1) at=668.2n
.meas tran b_pf2 find v(xbias.pf2) at=668.2n
.meas tran b_pf find v(xbias.pf) at=668.2n
.meas tran b_ibias_cp find v(ibias_cp) at=668.2n
.meas tran b_ibias_dac find v(ibias_dac) at=668.2n
.meas tran b_ibias_tail find v(ibias_tail) at=668.2n
.meas tran b_vrest find v(vrest) at=668.2n
.meas tran b_vlow find v(vlow) at=668.2n
.meas tran b_nr find v(xbias.nr) at=668.2n
.meas tran b_pr find v(xbias.pr) at=668.2n
.meas tran b_srcr find v(xbias.srcr) at=668.2n
.meas tran b_str find v(xbias.str) at=668.2n
.meas tran b_vtap find v(xbias.vtap) at=668.2n
.meas tran b_btail find v(xbias.btail) at=668.2n
.meas tran b_bm find v(xbias.bm) at=668.2n
.meas tran b_bo find v(xbias.bo) at=668.2n
.end
