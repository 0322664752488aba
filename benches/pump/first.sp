* first comparison after the close
.include setup.sp
.include "kit.sp"
.param wire_scale=1
* the supply ramps because the bias block's operating point at full supply needs gmin stepping
* that fails at ff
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

* the pump is disabled from t = 0 while the bias settles, then cp_en and cp_boost rise together
* 50 ps after the reference edge of cycle 40 as the sequencer closes the loop
* the first comparison, cycle 41, has fb 30 ps early, the steady cycles 50 and 52 carry the same
* error both ways, then the pump is disabled from cycle 54 for 100 ns and closes again at cycle 79
* with fb 30 ps late in cycle 80
vpm vdd vddpump 0
vfb_src fb_src 0 pwl(0 0
+ 165.9700n 0 165.9950n {vdd} 168.0000n {vdd} 168.0250n 0
+ 170.0000n 0 170.0250n {vdd} 172.0000n {vdd} 172.0250n 0
+ 174.0000n 0 174.0250n {vdd} 176.0000n {vdd} 176.0250n 0
+ 178.0000n 0 178.0250n {vdd} 180.0000n {vdd} 180.0250n 0
+ 182.0000n 0 182.0250n {vdd} 184.0000n {vdd} 184.0250n 0
+ 186.0000n 0 186.0250n {vdd} 188.0000n {vdd} 188.0250n 0
+ 190.0000n 0 190.0250n {vdd} 192.0000n {vdd} 192.0250n 0
+ 194.0000n 0 194.0250n {vdd} 196.0000n {vdd} 196.0250n 0
+ 198.0000n 0 198.0250n {vdd} 200.0000n {vdd} 200.0250n 0
+ 201.9700n 0 201.9950n {vdd} 204.0000n {vdd} 204.0250n 0
+ 206.0000n 0 206.0250n {vdd} 208.0000n {vdd} 208.0250n 0
+ 210.0300n 0 210.0550n {vdd} 212.0000n {vdd} 212.0250n 0
+ 214.0000n 0 214.0250n {vdd} 216.0000n {vdd} 216.0250n 0
+ 322.0300n 0 322.0550n {vdd} 324.0000n {vdd} 324.0250n 0
+ 326.0000n 0 326.0250n {vdd} 328.0000n {vdd} 328.0250n 0
+ 330.0000n 0 330.0250n {vdd} 332.0000n {vdd} 332.0250n 0)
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
ven_n en_n 0 pwl(0 {vdd} 162.050n {vdd} 162.075n 0 218.050n 0 218.075n {vdd} 318.050n {vdd} 318.075n 0)
vboost_n boost_n 0 pwl(0 {vdd} 162.050n {vdd} 162.075n 0 218.050n 0 218.075n {vdd} 318.050n {vdd} 318.075n 0)
vpark_n park_n 0 {vdd}

* chgtol is cut so that the step shortens at the pfd and switch edges. the default 1e-14 c is
* a hundred times their charge swing, and at ff the 5 ps step crossed them until newton failed.
.options chgtol=1e-17
.tran 5p 334n
.meas tran q_first_early integ i(vcpm) from=165n to=169n
.meas tran q_steady_early integ i(vcpm) from=201n to=205n
.meas tran q_steady_late integ i(vcpm) from=209n to=213n
.meas tran q_first_late integ i(vcpm) from=321n to=325n
.meas tran en_applied avg v(cp_en) from=163n to=165n
.meas tran boost_applied avg v(cp_boost) from=163n to=165n
.meas tran en_open avg v(cp_en) from=219n to=316n
.end
