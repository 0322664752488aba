div bench
.include setup.sp
.include kit.sp
.include div.sp
.param wire_scale=1
vdd vdd 0 {vdd}
.options method=trap xmu=0.45
.csparam tstep=tstep
.csparam tstop=tstop

* input clock, 100 ohm source and 20 ps edges, one obuf for each divider
vsrc src 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
rsrc src clkin 100
xbuf0 clkin clk0 vdd 0 obuf
xbuf4 clkin clk4 vdd 0 obuf

* ratio and rst from the logic through kit inverters
vlow logic_low 0 0
vhigh logic_high 0 {vdd}
vrst rstn 0 pwl(0 0 {release} 0 {release+20p} {vdd})
xi0r2 0 vdd logic_high r0b2 INVx1_ASAP7_75t_R
xi0r1 0 vdd logic_high r0b1 INVx1_ASAP7_75t_R
xi0r0 0 vdd logic_high r0b0 INVx1_ASAP7_75t_R
xi4r2 0 vdd logic_low r4b2 INVx1_ASAP7_75t_R
xi4r1 0 vdd logic_high r4b1 INVx1_ASAP7_75t_R
xi4r0 0 vdd logic_high r4b0 INVx1_ASAP7_75t_R
xirst 0 vdd rstn rst INVx1_ASAP7_75t_R

* dividers on their own supplies for power
vsup0 vdd vdd0 0
vsup4 vdd vdd4 0
xdiv0 clk0 r0b2 r0b1 r0b0 rst fb0 vdd0 0 div
xdiv4 clk4 r4b2 r4b1 r4b0 rst fb4 vdd4 0 div

* fb load: pfd and bbpd clock inputs (1 ff estimate) and the logic's kit inverter
cfb0 fb0 0 1f
cfb4 fb4 0 1f
xlf0 0 vdd fb0 fbl0 INVx1_ASAP7_75t_R
xlf4 0 vdd fb4 fbl4 INVx1_ASAP7_75t_R

* the tspc flops have no dc state, and at ff the operating point fails, so every run starts from uic
.ic v(vdd)={vdd}

* $& prints a vector with six digits, as many as the script gives the step and stop
.control
tran $&tstep $&tstop 0 $&tstep uic
set wr_singlescale
set wr_vecnames
wrdata div.txt v(clk0) v(fb0) v(clk4) v(fb4) v(rst) i(vsup0) i(vsup4)
.endc
.end
