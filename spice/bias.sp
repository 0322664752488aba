* bias
.subckt bias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss

* reference phases
Nmp1 refb ref vdd vdd pmos_rvt l=20n nfin=2 $ input inverter, light load on refbuf
Nmn1 refb ref vss vss nmos_rvt l=20n nfin=2 $ input inverter
Nmp2 reft refb vdd vdd pmos_rvt l=20n nfin=2 $ true copy of ref
Nmn2 reft refb vss vss nmos_rvt l=20n nfin=2 $ true copy of ref

* non-overlap latch, each nor fed back through its own two-stage buffer
Nmp3 nor1s refb vdd vdd pmos_rvt l=20n nfin=4 $ series pair, twice the nmos
Nmp4 nor1 ph2 nor1s vdd pmos_rvt l=20n nfin=4 $ series pair, twice the nmos
Nmn3 nor1 refb vss vss nmos_rvt l=20n nfin=2 $ minimum nor
Nmn4 nor1 ph2 vss vss nmos_rvt l=20n nfin=2 $ minimum nor
Nmp5 ph1b nor1 vdd vdd pmos_rvt l=20n nfin=2 $ buffer first stage
Nmn5 ph1b nor1 vss vss nmos_rvt l=20n nfin=2 $ buffer first stage
Nmp6 ph1 ph1b vdd vdd pmos_rvt l=20n nfin=8 $ drives two eight-fin switch gates
Nmn6 ph1 ph1b vss vss nmos_rvt l=20n nfin=8 $ drives two eight-fin switch gates

Nmp7 nor2s reft vdd vdd pmos_rvt l=20n nfin=4 $ series pair, twice the nmos
Nmp8 nor2 ph1 nor2s vdd pmos_rvt l=20n nfin=4 $ series pair, twice the nmos
Nmn7 nor2 reft vss vss nmos_rvt l=20n nfin=2 $ minimum nor
Nmn8 nor2 ph1 vss vss nmos_rvt l=20n nfin=2 $ minimum nor
Nmp9 ph2b nor2 vdd vdd pmos_rvt l=20n nfin=2 $ buffer first stage
Nmn9 ph2b nor2 vss vss nmos_rvt l=20n nfin=2 $ buffer first stage
Nmp10 ph2 ph2b vdd vdd pmos_rvt l=20n nfin=8 $ drives two eight-fin switch gates
Nmn10 ph2 ph2b vss vss nmos_rvt l=20n nfin=8 $ drives two eight-fin switch gates

* switched-capacitor resistor
* two capacitors alternate, so charge is drawn on both phases and R = 1/(2*csw*fref)
Nmn11 src ph1 swa vss nmos_rvt l=20n nfin=8 $ four fins left csw 3% short of src at ss
Nmn12 swa ph2 vss vss nmos_rvt l=20n nfin=8 $ four fins left csw 3% short of src at ss
Nmn13 src ph2 swb vss nmos_rvt l=20n nfin=8 $ four fins left csw 3% short of src at ss
Nmn14 swb ph1 vss vss nmos_rvt l=20n nfin=8 $ four fins left csw 3% short of src at ss
csa swa vss {0.165p*cap_scale}
csb swb vss {0.165p*cap_scale}
csrc src vss {3p*cap_scale}

* threshold-difference core on the switched capacitor
* the pair differs in flavour, so the voltage across the capacitor, about 118 mv, is the
* work-function step from rvt to slvt, flat in temperature and process, and the current
* follows cap_scale alone
Nmn15 nb nb vss vss nmos_rvt l=40n nfin=24 $ wide, keeps the pair in weak inversion where the step does not depend on current
Nmn16 pb nb src vss nmos_slvt l=40n nfin=18 $ three quarters of the unit against the 20% higher slvt mobility, flattest in temperature
Nmp11 nb pb vdd vdd pmos_rvt l=80n nfin=12 $ long for output resistance, the loads sit at other drain voltages
Nmp12 pb pb vdd vdd pmos_rvt l=80n nfin=12 $ mirror reference, 10 ua

* cpb takes most of the ripple ahead of the ladder, and much beyond 1.2 pf it overdamps the
* core and slows settling at ss
cpb pb vdd {1.2p*cap_scale}

* start-up
rst st vdd {500k*res_scale}
Nmn17 st nb vss vss nmos_rvt l=40n nfin=12 $ half the core current, far more than rst can supply
Nmn18 pb st vss vss nmos_rvt l=20n nfin=2 $ pulls pb down hard while st is high

* ripple filter on the mirror gates
* the capacitors are slvt gates, whose oxide follows the process, so the ladder is slowest at ff,
* where the ripple is largest, and at ss and cold, where the gates sit near threshold, they keep
* only half their value
* the resistance rises and the capacitance falls from pb toward pf, which settles faster than a
* uniform ladder of the same attenuation at 500 mhz
* nmos with source, drain and body at vss: under uic a device's inner nodes start at zero, out of reach
* of .ic, and a pmos with its channel at vdd kicked the mirror gates at the start of every loop deck
rf1 pb pf1 {4k*res_scale}
Nmcf1 vss pf1 vss vss nmos_slvt l=200n nfin=1120 $ about 0.4 pf at tt, most of the capacitance where the resistance is lowest
rf2 pf1 pf2 {10k*res_scale}
Nmcf2 vss pf2 vss vss nmos_slvt l=200n nfin=560 $ about 0.2 pf at tt
rf3 pf2 pf {12k*res_scale}
Nmcf3 vss pf vss vss nmos_slvt l=200n nfin=560 $ about 0.2 pf at tt, so the mirror devices' inner nodes kick pf by only 2 mv under uic

* dac and tail outputs
Nmp14 ibias_dac pf vdd vdd pmos_rvt l=80n nfin=12 $ 10 ua, same as the reference
Nmp15 ibias_tail pf vdd vdd pmos_rvt l=80n nfin=12 $ 10 ua, same as the reference

* threshold-difference core on a resistor
* the same step across a resistor of the proportional node's kind, so icp*r holds
Nmn19 nr nr vss vss nmos_rvt l=40n nfin=24 $ as the capacitor core
Nmn20 pr nr srcr vss nmos_slvt l=40n nfin=18 $ as the capacitor core
Nmp16 nr pr vdd vdd pmos_rvt l=80n nfin=12 $ long for output resistance, the loads sit at other drain voltages
Nmp17 pr pr vdd vdd pmos_rvt l=80n nfin=12 $ mirror reference, 10 ua
rcp srcr vss {11.75k*res_scale}
cpr pr vdd {0.3p*cap_scale}

* start-up of the resistor core
rstr str vdd {500k*res_scale}
Nmn21 str nr vss vss nmos_rvt l=40n nfin=12 $ half the core current, far more than rstr can supply
Nmn22 pr str vss vss nmos_rvt l=20n nfin=2 $ pulls pr down hard while str is high

* pump output
Nmp13 ibias_cp pr vdd vdd pmos_rvt l=80n nfin=12 $ 10 ua, same as the reference

* vrest and vlow taps
* vlow hangs from the buffered vrest, not from the tap: parked, the proportional node's r joins
* vrest to vlow, and a vlow on the tap's divider closed a loop through the buffer that lifted
* both by some 50 mv
* the decoupling is split between the rails in each divider's own ratio, so a supply ramp
* lands every tap on its final value without waiting for the rc
rt1 vdd vtap {70k*res_scale} $ vdd/2 tap at 5 ua, a few uw
rt2 vtap vss {70k*res_scale} $ matches rt1
ctup vtap vdd {0.125p*cap_scale} $ half of the tap's decoupling, in the divider's ratio
ctdn vtap vss {0.125p*cap_scale} $ matches ctup
rd2 vrest vlow {1.2k*res_scale}
rd3 vlow vss {33.8k*res_scale}
clup vlow vdd {0.483p*cap_scale}
cldn vlow vss {0.517p*cap_scale}

* vrest buffer, unity gain on the tap
* the output capacitance sets the dominant pole, so the output impedance stays near
* 1/(a1*gm) up to the loop's crossing and falls with the capacitance above it
Nmb1 btail nr vss vss nmos_rvt l=40n nfin=12 $ 5 ua from the resistor core, which carries no switching ripple
Nmb2 bm vrest btail vss nmos_slvt l=40n nfin=8 $ input pair, weak inversion on the 0.35 v common mode
Nmb3 bo vtap btail vss nmos_slvt l=40n nfin=8 $ input pair
Nmb4 bm bm vdd vdd pmos_rvt l=40n nfin=4 $ mirror load, 2.5 ua
Nmb5 bo bm vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Nmb6 vrest bo vdd vdd pmos_rvt l=40n nfin=64 $ output, sixteen load units at sixteen times their current (the sink and vlow's divider), so no systematic offset
Nmb7 vrest nr vss vss nmos_rvt l=40n nfin=72 $ 30 ua sink, so the output keeps 20 ua in hand above the 10 ua of vlow's divider when the pump pushes 20 ua into vrest
crup vrest vdd {3p*cap_scale} $ with crdn the 6 pf that sets the buffer's dominant pole
crdn vrest vss {3p*cap_scale} $ matches crup

cw1 refb vss {0.15f*wire_scale}
cw2 reft vss {0.15f*wire_scale}
cw3 nor1s vss {0.15f*wire_scale}
cw4 nor1 vss {0.15f*wire_scale}
cw5 ph1b vss {0.15f*wire_scale}
cw6 ph1 vss {0.15f*wire_scale}
cw7 nor2s vss {0.15f*wire_scale}
cw8 nor2 vss {0.15f*wire_scale}
cw9 ph2b vss {0.15f*wire_scale}
cw10 ph2 vss {0.15f*wire_scale}
cw11 src vss {0.15f*wire_scale}
cw12 swa vss {0.15f*wire_scale}
cw13 swb vss {0.15f*wire_scale}
cw14 nb vss {0.15f*wire_scale}
cw15 pb vss {0.15f*wire_scale}
cw16 st vss {0.15f*wire_scale}
cw17 pf1 vss {0.15f*wire_scale}
cw24 pf2 vss {0.15f*wire_scale}
cw18 pf vss {0.15f*wire_scale}
cw19 ibias_cp vss {0.15f*wire_scale}
cw20 ibias_dac vss {0.15f*wire_scale}
cw21 ibias_tail vss {0.15f*wire_scale}
cw22 vrest vss {0.15f*wire_scale}
cw23 vlow vss {0.15f*wire_scale}
cw25 nr vss {0.15f*wire_scale}
cw26 pr vss {0.15f*wire_scale}
cw27 srcr vss {0.15f*wire_scale}
cw28 str vss {0.15f*wire_scale}
cw29 vtap vss {0.15f*wire_scale}
cw30 btail vss {0.15f*wire_scale}
cw31 bm vss {0.15f*wire_scale}
cw32 bo vss {0.15f*wire_scale}
.ends
