ring_mismatch bench, ring
.include setup.sp
.include cells.sp
.include kit.sp
.param wire_scale=1
.options method=trap rshunt=1e12
.include options.sp
vdd vdd 0 {vdd}

* bias block's settled currents and vrest from the settle deck, dac nominal
itail vdd tail_src {i_tail}
vstail tail_src ibias_tail 0
idacbias vdd ibias_dac {i_dac}
vprop vprop 0 {v_rest}
xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd 0 idac
xtail vprop idac ibias_tail vring vdd 0 tail_m

* code and band lines held
vcode9 code9 0 {vdd*bit9}
vcode8 code8 0 {vdd*bit8}
vcode7 code7 0 {vdd*bit7}
vcode6 code6 0 {vdd*bit6}
vcode5 code5 0 {vdd*bit5}
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
vband6 band6 0 {vdd*sel6}
vband5 band5 0 {vdd*sel5}
vband4 band4 0 {vdd*sel4}
vband3 band3 0 {vdd*sel3}
vband2 band2 0 {vdd*sel2}
vband1 band1 0 {vdd*sel1}
vband0 band0 0 {vdd*sel0}
vbandb6 bandb6 0 {vdd*(1-sel6)}
vbandb5 bandb5 0 {vdd*(1-sel5)}
vbandb4 bandb4 0 {vdd*(1-sel4)}
vbandb3 bandb3 0 {vdd*(1-sel3)}
vbandb2 bandb2 0 {vdd*(1-sel2)}
vbandb1 bandb1 0 {vdd*(1-sel1)}
vbandb0 bandb0 0 {vdd*(1-sel0)}

* ring and buffers, each with its own draw
xring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0
+ bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd 0 ring_m
xo0 p0 ck0 vdd 0 obuf_m0
xo45 p45 ck45 vdd 0 obuf_m1
xo90 p90 ck90 vdd 0 obuf_m2
xo135 p135 ck135 vdd 0 obuf_m3
xo180 p180 ck180 vdd 0 obuf_m4
xo225 p225 ck225 vdd 0 obuf_m5
xo270 p270 ck270 vdd 0 obuf_m6
xo315 p315 ck315 vdd 0 obuf_m7
ct0 ck0 0 {10f*cap_scale}
ct90 ck90 0 {10f*cap_scale}
ct180 ck180 0 {10f*cap_scale}
ct270 ck270 0 {10f*cap_scale}

* divider input and its dummies, as on the ring bench
xd45 0 vdd ck45 dv45 INVx1_ASAP7_75t_R
cd45 ck45 0 {0.5f*cap_scale}
xd135 0 vdd ck135 dv135 INVx1_ASAP7_75t_R
cd135 ck135 0 {0.5f*cap_scale}
xd225 0 vdd ck225 dv225 INVx1_ASAP7_75t_R
cd225 ck225 0 {0.5f*cap_scale}
xd315 0 vdd ck315 dv315 INVx1_ASAP7_75t_R
cd315 ck315 0 {0.5f*cap_scale}

.include state.sp
.include hold.sp
.csparam tstep=tstep
.csparam tstop=tstop
.csparam tfrom=tfrom
.csparam half={vdd/2}
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
meas tran itail avg i(vstail) from=$&tfrom to=$&tstop
meas tran prop avg v(vprop) from=$&tfrom to=$&tstop
let word = 0
let band = 7
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran c$bit find v(code$bit) at=$&tfrom
  let word = 2 * word + (c$bit gt half)
end
foreach bit 6 5 4 3 2 1 0
  meas tran s$bit find v(band$bit) at=$&tfrom
  let band = band - (s$bit gt half)
end
echo "applied $&band $&word $&prop $&itail"
let p0_start = v(p0)[0]
let p45_start = v(p45)[0]
let p90_start = v(p90)[0]
let p135_start = v(p135)[0]
let p180_start = v(p180)[0]
let p225_start = v(p225)[0]
let p270_start = v(p270)[0]
let p315_start = v(p315)[0]
echo "start $&p0_start $&p45_start $&p90_start $&p135_start $&p180_start $&p225_start $&p270_start $&p315_start"
wrdata ring.txt v(ck0) v(ck90) v(ck180) v(ck270)
.endc
.end
