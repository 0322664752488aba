* iliq
.subckt iliq ref_in ck0 ck90 ck180 ck270 ref_l fb_l late_l band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 ratio_n2 ratio_n1 ratio_n0 cp_en_n cp_boost_n park_n div_rst_n vdd vss

* reference and bias
xrefbuf ref_in ref vdd vss refbuf
xbias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss bias

* proportional path
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en cp_boost ibias_cp vprop vdd vss cp
xprop vprop vrest vlow park vdd vss propnode

* integral path
xbbpd fb ref late vdd vss bbpd
xidac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias_dac vdd vss idac
xtail vprop idac ibias_tail vring vdd vss tail

* oscillator and buffers
xring vring p0 p45 p90 p135 p180 p225 p270 p315 band6 band5 band4 band3 band2 band1 band0 bandb6 bandb5 bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss ring
xob0 p0 ck0 vdd vss obuf
xob90 p90 ck90 vdd vss obuf
xob180 p180 ck180 vdd vss obuf
xob270 p270 ck270 vdd vss obuf
xob45 p45 divclk vdd vss obuf
xob135 p135 dummy135 vdd vss obuf
xob225 p225 dummy225 vdd vss obuf
xob315 p315 dummy315 vdd vss obuf

* feedback divider, and the clock load of its input stage on the other phases
xdiv divclk ratio2 ratio1 ratio0 div_rst fb vdd vss div
xdum135 dummy135 vdd vss divload
xdum225 dummy225 vdd vss divload
xdum315 dummy315 vdd vss divload

* logic to gates
xinvband6 vss vdd band_n6 band6 INVx1_ASAP7_75t_R
xinvbandb6 vss vdd band6 bandb6 INVx1_ASAP7_75t_R
xinvband5 vss vdd band_n5 band5 INVx1_ASAP7_75t_R
xinvbandb5 vss vdd band5 bandb5 INVx1_ASAP7_75t_R
xinvband4 vss vdd band_n4 band4 INVx1_ASAP7_75t_R
xinvbandb4 vss vdd band4 bandb4 INVx1_ASAP7_75t_R
xinvband3 vss vdd band_n3 band3 INVx1_ASAP7_75t_R
xinvbandb3 vss vdd band3 bandb3 INVx1_ASAP7_75t_R
xinvband2 vss vdd band_n2 band2 INVx1_ASAP7_75t_R
xinvbandb2 vss vdd band2 bandb2 INVx1_ASAP7_75t_R
xinvband1 vss vdd band_n1 band1 INVx1_ASAP7_75t_R
xinvbandb1 vss vdd band1 bandb1 INVx1_ASAP7_75t_R
xinvband0 vss vdd band_n0 band0 INVx1_ASAP7_75t_R
xinvbandb0 vss vdd band0 bandb0 INVx1_ASAP7_75t_R
xinvcode9 vss vdd dac_n9 code9 INVx1_ASAP7_75t_R
xinvcode8 vss vdd dac_n8 code8 INVx1_ASAP7_75t_R
xinvcode7 vss vdd dac_n7 code7 INVx1_ASAP7_75t_R
xinvcode6 vss vdd dac_n6 code6 INVx1_ASAP7_75t_R
xinvcode5 vss vdd dac_n5 code5 INVx1_ASAP7_75t_R
xinvcode4 vss vdd dac_n4 code4 INVx1_ASAP7_75t_R
xinvcode3 vss vdd dac_n3 code3 INVx1_ASAP7_75t_R
xinvcode2 vss vdd dac_n2 code2 INVx1_ASAP7_75t_R
xinvcode1 vss vdd dac_n1 code1 INVx1_ASAP7_75t_R
xinvcode0 vss vdd dac_n0 code0 INVx1_ASAP7_75t_R
xinvratio2 vss vdd ratio_n2 ratio2 INVx1_ASAP7_75t_R
xinvratio1 vss vdd ratio_n1 ratio1 INVx1_ASAP7_75t_R
xinvratio0 vss vdd ratio_n0 ratio0 INVx1_ASAP7_75t_R
xinvcpen vss vdd cp_en_n cp_en INVx1_ASAP7_75t_R
xinvcpboost vss vdd cp_boost_n cp_boost INVx1_ASAP7_75t_R
xinvpark vss vdd park_n park INVx1_ASAP7_75t_R
xinvdivrst vss vdd div_rst_n div_rst INVx1_ASAP7_75t_R

* gates to logic
xinvrefl vss vdd ref ref_l INVx1_ASAP7_75t_R
xinvfbl vss vdd fb fb_l INVx1_ASAP7_75t_R
xinvlatel vss vdd late late_l INVx1_ASAP7_75t_R

* wire loads of the nets driven by kit cells
cwband6 band6 vss {0.15f*wire_scale}
cwband5 band5 vss {0.15f*wire_scale}
cwband4 band4 vss {0.15f*wire_scale}
cwband3 band3 vss {0.15f*wire_scale}
cwband2 band2 vss {0.15f*wire_scale}
cwband1 band1 vss {0.15f*wire_scale}
cwband0 band0 vss {0.15f*wire_scale}
cwbandb6 bandb6 vss {0.15f*wire_scale}
cwbandb5 bandb5 vss {0.15f*wire_scale}
cwbandb4 bandb4 vss {0.15f*wire_scale}
cwbandb3 bandb3 vss {0.15f*wire_scale}
cwbandb2 bandb2 vss {0.15f*wire_scale}
cwbandb1 bandb1 vss {0.15f*wire_scale}
cwbandb0 bandb0 vss {0.15f*wire_scale}
cwcode9 code9 vss {0.15f*wire_scale}
cwcode8 code8 vss {0.15f*wire_scale}
cwcode7 code7 vss {0.15f*wire_scale}
cwcode6 code6 vss {0.15f*wire_scale}
cwcode5 code5 vss {0.15f*wire_scale}
cwcode4 code4 vss {0.15f*wire_scale}
cwcode3 code3 vss {0.15f*wire_scale}
cwcode2 code2 vss {0.15f*wire_scale}
cwcode1 code1 vss {0.15f*wire_scale}
cwcode0 code0 vss {0.15f*wire_scale}
cwratio2 ratio2 vss {0.15f*wire_scale}
cwratio1 ratio1 vss {0.15f*wire_scale}
cwratio0 ratio0 vss {0.15f*wire_scale}
cwcp_en cp_en vss {0.15f*wire_scale}
cwcp_boost cp_boost vss {0.15f*wire_scale}
cwpark park vss {0.15f*wire_scale}
cwdiv_rst div_rst vss {0.15f*wire_scale}
cwref_l ref_l vss {0.15f*wire_scale}
cwfb_l fb_l vss {0.15f*wire_scale}
cwlate_l late_l vss {0.15f*wire_scale}
.ends
