* proportional path in lock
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

* fb rises with the reference at 2 + 4k ns, cycles 0 to 5 settle, and cycle 6 is the lock cycle
* cycles 7 to 21 carry the phase errors -20, -10, -5, -2, 0, 2, 5, 10, 20, 0.5, -0.5, 1, -1, 3 and
* -3 ps, fb late positive
vpm vdd vddpump 0
vfb_src fb_src 0 pwl(0 0
+ 2.0000n 0 2.0250n {vdd} 4.0000n {vdd} 4.0250n 0
+ 6.0000n 0 6.0250n {vdd} 8.0000n {vdd} 8.0250n 0
+ 10.0000n 0 10.0250n {vdd} 12.0000n {vdd} 12.0250n 0
+ 14.0000n 0 14.0250n {vdd} 16.0000n {vdd} 16.0250n 0
+ 18.0000n 0 18.0250n {vdd} 20.0000n {vdd} 20.0250n 0
+ 22.0000n 0 22.0250n {vdd} 24.0000n {vdd} 24.0250n 0
+ 26.0000n 0 26.0250n {vdd} 28.0000n {vdd} 28.0250n 0
+ 29.9800n 0 30.0050n {vdd} 32.0000n {vdd} 32.0250n 0
+ 33.9900n 0 34.0150n {vdd} 36.0000n {vdd} 36.0250n 0
+ 37.9950n 0 38.0200n {vdd} 40.0000n {vdd} 40.0250n 0
+ 41.9980n 0 42.0230n {vdd} 44.0000n {vdd} 44.0250n 0
+ 46.0000n 0 46.0250n {vdd} 48.0000n {vdd} 48.0250n 0
+ 50.0020n 0 50.0270n {vdd} 52.0000n {vdd} 52.0250n 0
+ 54.0050n 0 54.0300n {vdd} 56.0000n {vdd} 56.0250n 0
+ 58.0100n 0 58.0350n {vdd} 60.0000n {vdd} 60.0250n 0
+ 62.0200n 0 62.0450n {vdd} 64.0000n {vdd} 64.0250n 0
+ 66.0005n 0 66.0255n {vdd} 68.0000n {vdd} 68.0250n 0
+ 69.9995n 0 70.0245n {vdd} 72.0000n {vdd} 72.0250n 0
+ 74.0010n 0 74.0260n {vdd} 76.0000n {vdd} 76.0250n 0
+ 77.9990n 0 78.0240n {vdd} 80.0000n {vdd} 80.0250n 0
+ 82.0030n 0 82.0280n {vdd} 84.0000n {vdd} 84.0250n 0
+ 85.9970n 0 86.0220n {vdd} 88.0000n {vdd} 88.0250n 0
+ 90.0000n 0 90.0250n {vdd} 92.0000n {vdd} 92.0250n 0
+ 94.0000n 0 94.0250n {vdd} 96.0000n {vdd} 96.0250n 0
+ 98.0000n 0 98.0250n {vdd} 100.0000n {vdd} 100.0250n 0
+ 102.0000n 0 102.0250n {vdd} 104.0000n {vdd} 104.0250n 0)
rfb fb_src fb_in 100

xfbbuf fb_in fb vdd 0 refbuf
xpfd ref fb cp_en up upb dn dnb vddpump 0 pfd
xcp up upb dn dnb cp_en cp_boost ibias vpump vddpump 0 cp
vcpm vpump vprop 0
xprop vprop vrest vlow park vdd 0 propnode

* loads: bbpd and logic inverter on each buffer, the bias clock on ref alone
xrefload 0 vdd ref ref_logic INVx1_ASAP7_75t_R
cref ref 0 1f
xfbload 0 vdd fb fb_logic INVx1_ASAP7_75t_R
cfb fb 0 1f
* tail trim gate on vprop, an estimate
ctrim vprop 0 0.3f

* controls through kit inverters
xien 0 vdd en_n cp_en INVx1_ASAP7_75t_R
xiboost 0 vdd boost_n cp_boost INVx1_ASAP7_75t_R
xipark 0 vdd park_n park INVx1_ASAP7_75t_R

* park at 94 ns
ven_n en_n 0 pwl(0 0 94n 0 94.025n {vdd})
vboost_n boost_n 0 {vdd}
vpark_n park_n 0 pwl(0 {vdd} 94n {vdd} 94.025n 0)

* park settling is read on the gap between vprop and vlow
epark park_gap 0 vprop vlow 1

* path started with both flops idle and the bias settled
* a nodeset is not enough here, the operating point settles in the both-on state
.ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}
.ic v(xbias.refb)={b_refb} v(xbias.reft)={b_reft} v(xbias.nor1s)={b_nor1s} v(xbias.nor1)={b_nor1}
+ v(xbias.ph1b)={b_ph1b} v(xbias.ph1)={b_ph1} v(xbias.nor2s)={b_nor2s} v(xbias.nor2)={b_nor2}
+ v(xbias.ph2b)={b_ph2b} v(xbias.ph2)={b_ph2} v(xbias.src)={b_src} v(xbias.swa)={b_swa}
+ v(xbias.swb)={b_swb} v(xbias.nb)={b_nb} v(xbias.pb)={b_pb} v(xbias.st)={b_st}
+ v(xbias.pf1)={b_pf1} v(xbias.pf2)={b_pf2} v(xbias.pf)={b_pf} v(ibias_cp)={b_ibias_cp}
+ v(ibias_dac)={b_ibias_dac} v(ibias_tail)={b_ibias_tail} v(vrest)={b_vrest} v(vlow)={b_vlow}
+ v(xbias.nr)={b_nr} v(xbias.pr)={b_pr} v(xbias.srcr)={b_srcr} v(xbias.str)={b_str}
+ v(xbias.vtap)={b_vtap} v(xbias.btail)={b_btail} v(xbias.bm)={b_bm} v(xbias.bo)={b_bo}

* chgtol is cut as in the first-comparison deck. with the default the step never shortened
* at the edges, and at ff and -40 c the charges a few ps from zero error were off by up to
* 0.02 fc, which read as a dead zone of 3 to 5 ps.
.options chgtol=1e-17
.tran 1p 110n
.meas tran vprop_max max v(vprop) from=25n to=29n
.meas tran vprop_min min v(vprop) from=25n to=29n
.meas tran width_up trig v(up) val={vdd/2} rise=1 td=25n targ v(up) val={vdd/2} fall=1 td=25n
.meas tran width_dn trig v(dn) val={vdd/2} rise=1 td=25n targ v(dn) val={vdd/2} fall=1 td=25n
.meas tran pump_current avg i(vpm) from=25n to=29n
.meas tran park_settle trig v(park) val={vdd/2} rise=1 td=93n targ v(park_gap) val=1m fall=1 td=94n
.meas tran park_vprop avg v(vprop) from=108n to=110n
.meas tran park_vlow avg v(vlow) from=108n to=110n
.meas tran q7 integ i(vcpm) from=29n to=33n
.meas tran q8 integ i(vcpm) from=33n to=37n
.meas tran q9 integ i(vcpm) from=37n to=41n
.meas tran q10 integ i(vcpm) from=41n to=45n
.meas tran q11 integ i(vcpm) from=45n to=49n
.meas tran q12 integ i(vcpm) from=49n to=53n
.meas tran q13 integ i(vcpm) from=53n to=57n
.meas tran q14 integ i(vcpm) from=57n to=61n
.meas tran q15 integ i(vcpm) from=61n to=65n
.meas tran q16 integ i(vcpm) from=65n to=69n
.meas tran q17 integ i(vcpm) from=69n to=73n
.meas tran q18 integ i(vcpm) from=73n to=77n
.meas tran q19 integ i(vcpm) from=77n to=81n
.meas tran q20 integ i(vcpm) from=81n to=85n
.meas tran q21 integ i(vcpm) from=85n to=89n
.end
