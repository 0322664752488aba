bbpd bench, phase sweep
.include setup.sp
.include kit.sp
.param wire_scale=1
vdd vdd 0 {vdd}
.options method=trap xmu=0.45

* 250 mhz ref through the refbuf, which also drives the pfd (1 ff estimate)
vref refsrc 0 pulse(0 {vdd} 3n 25p 25p {2n-25p} 4n)
rref refsrc refin 100
xrefbuf refin refp vdd 0 refbuf
cref refp 0 1f

* fb, one 400 ps pulse a ref cycle, its edges set by the script
vfb fbsrc 0 pwl(0 0
+ {rise1} 0 {rise1+25p} {vdd} {fall1} {vdd} {fall1+25p} 0
+ {rise2} 0 {rise2+25p} {vdd} {fall2} {vdd} {fall2+25p} 0
+ {rise3} 0 {rise3+25p} {vdd} {fall3} {vdd} {fall3+25p} 0
+ {rise4} 0 {rise4+25p} {vdd} {fall4} {vdd} {fall4+25p} 0
+ {rise5} 0 {rise5+25p} {vdd} {fall5} {vdd} {fall5+25p} 0
+ {rise6} 0 {rise6+25p} {vdd} {fall6} {vdd} {fall6+25p} 0
+ {rise7} 0 {rise7+25p} {vdd} {fall7} {vdd} {fall7+25p} 0
+ {rise8} 0 {rise8+25p} {vdd} {fall8} {vdd} {fall8+25p} 0
+ {rise9} 0 {rise9+25p} {vdd} {fall9} {vdd} {fall9+25p} 0
+ {rise10} 0 {rise10+25p} {vdd} {fall10} {vdd} {fall10+25p} 0
+ {rise11} 0 {rise11+25p} {vdd} {fall11} {vdd} {fall11+25p} 0
+ {rise12} 0 {rise12+25p} {vdd} {fall12} {vdd} {fall12+25p} 0)
rfb fbsrc fbp 100

* bbpd on its own supply, late into the logic's kit inverter
vsup vdd vddb 0
xbbpd fbp refp late vddb 0 bbpd
xlate 0 vdd late lateb INVx1_ASAP7_75t_R

.control
tran 1p 51n 0 2p
set wr_singlescale
set wr_vecnames
wrdata bbpd.txt v(refp) v(fbp) v(late) i(vsup)
.endc
.end
