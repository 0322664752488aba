tail noise bench
.include setup.sp
.param wire_scale=1
* sparse solver: klu breaks .noise
.options klu=0 rshunt=1e12 itl1=500
vdd vdd 0 {vdd} ac {ripple}

* bias outputs
* the switched-capacitor core has no operating point, so its mirror reference Nmp12 is fed by an
* ideal current at the core's own level, and the ripple ladder and the two output devices Nmp14
* (dac) and Nmp15 (tail) are copied at their sizes; the core's other devices are left out
iref pb 0 {ibias}
Nmp12 pb pb vdd vdd pmos_rvt l=80n nfin=12
cpb pb vdd {1.2p*cap_scale}
rf1 pb pf1 {4k*res_scale}
Nmcf1 0 pf1 0 0 nmos_slvt l=200n nfin=1120
rf2 pf1 pf2 {10k*res_scale}
Nmcf2 0 pf2 0 0 nmos_slvt l=200n nfin=560
rf3 pf2 pf {12k*res_scale}
Nmcf3 0 pf 0 0 nmos_slvt l=200n nfin=560
Nmp14 ibias_dac pf vdd vdd pmos_rvt l=80n nfin=12
Nmp15 ibias_tail pf vdd vdd pmos_rvt l=80n nfin=12
vstail ibias_tail ibias_tail_in 0

* dac at the word, code lines held
vc9 code9 0 {code9*vdd}
vc8 code8 0 {code8*vdd}
vc7 code7 0 {code7*vdd}
vc6 code6 0 {code6*vdd}
vc5 code5 0 {code5*vdd}
vc4 code4 0 {code4*vdd}
vc3 code3 0 {code3*vdd}
vc2 code2 0 {code2*vdd}
vc1 code1 0 {code1*vdd}
vc0 code0 0 {code0*vdd}
xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd 0 idac
xtail vprop idac ibias_tail_in vring vdd 0 tail

* vprop at rest and quiet, its noise is the loop filter's own
vprop vprop 0 {vprop}

* the ring as a held supply, its current read by a noiseless sensor
vload vring 0 {vring}
hsense sense 0 vload 1

.control
op
let iring = abs(i(vload))
let ibias_in = abs(i(vstail))
let word = 0
let word = word + 512 * (v(code9) gt vdd / 2) + 256 * (v(code8) gt vdd / 2) + 128 * (v(code7) gt vdd / 2)
let word = word + 64 * (v(code6) gt vdd / 2) + 32 * (v(code5) gt vdd / 2) + 16 * (v(code4) gt vdd / 2)
let word = word + 8 * (v(code3) gt vdd / 2) + 4 * (v(code2) gt vdd / 2) + 2 * (v(code1) gt vdd / 2) + (v(code0) gt vdd / 2)
let drop = v(ibias_tail_in) - v(xtail.gate)
echo "applied $&v(vdd) $&v(vring) $&v(vprop) $&ibias_in $&word $&iring $&drop $&v(xtail.start)"

noise v(sense) vdd dec 10 1e5 1e8 1
setplot noise1
wrdata spectrum.txt onoise_spectrum

noise v(sense) vdd dec 1 5e6 5e6 1
setplot noise3
set wr_vecnames
wrdata shares.txt all

ac lin 1 250e6 250e6
let mid = abs(v(xtail.vmid))
let ring = abs(i(vload))
echo "ripple $&mid $&ring"
.endc
.end
