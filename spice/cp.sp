* cp
.subckt cp up upb dn dnb cp_en cp_boost ibias vprop vdd vss

* enables
* the units run and the servo stays closed while disabled, so cp_en only steers. the
* boost units run too while disabled, so a close under cp_boost starts settled.
Nmpe1 en_n cp_en vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmne1 en_n cp_en vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmpe2 en en_n vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmne2 en en_n vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb0 hold_n cp_boost vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb0 hold_n cp_boost vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb1 boost cp_en vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb2 boost hold_n vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb1 boost cp_en nb1 vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb2 nb1 hold_n vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb3 boost_n boost vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb3 boost_n boost vss vss nmos_rvt l=20n nfin=1 $ static control, minimum

* sink units, 25 ua and 75 ua more under boost
Nmnd ibias ibias vss vss nmos_rvt l=40n nfin=4 $ 2.5 ua a fin, long for matching and flicker
Nmtn2 nboost boost ibias vss nmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmtp2 nboost boost_n ibias vdd pmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmto2 nboost boost_n vss vss nmos_rvt l=20n nfin=1 $ parks the boost gate
Nmsk1 nsrc ibias vss vss nmos_rvt l=40n nfin=10 $ 2.5 times the diode for 25 ua
Nmsk2 nsrc nboost vss vss nmos_rvt l=40n nfin=34 $ three units, plus four fins for the switch drop at 100 ua

* source units, gate set by the servo
Nmtn4 pboost boost pservo vss nmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmtp4 pboost boost_n pservo vdd pmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmto4 pboost boost vdd vdd pmos_rvt l=20n nfin=1 $ parks the boost gate
Nmsc1 psrc pservo vdd vdd pmos_lvt l=40n nfin=12 $ lvt and wide, keeps 25 ua at vprop 0.45 v in ss at 125 c
Nmsc2 psrc pboost vdd vdd pmos_lvt l=40n nfin=42 $ scaled as the sink units

* steering gates
* both switches of a pair are driven through one gate stage, so the pair stays aligned
Nmpg1 su_g up vdd vdd pmos_rvt l=20n nfin=3 $ nand, its input load close to one switch gate
Nmpg2 su_g en vdd vdd pmos_rvt l=20n nfin=3 $ nand
Nmng1 su_g up ng1 vss nmos_rvt l=20n nfin=6 $ stack of two, matches the pull-up
Nmng2 ng1 en vss vss nmos_rvt l=20n nfin=6 $ stack of two, matches the pull-up
Nmpg3 pg3 en_n vdd vdd pmos_rvt l=20n nfin=6 $ stack of two, matches the pull-down
Nmpg4 sud_g upb pg3 vdd pmos_rvt l=20n nfin=6 $ stack of two, matches the pull-down
Nmng3 sud_g upb vss vss nmos_rvt l=20n nfin=3 $ nor, its input load close to one switch gate
Nmng4 sud_g en_n vss vss nmos_rvt l=20n nfin=3 $ nor
Nmpg5 pg5 en_n vdd vdd pmos_rvt l=20n nfin=6 $ stack of two, matches the pull-down
Nmpg6 sd_g dnb pg5 vdd pmos_rvt l=20n nfin=6 $ stack of two, matches the pull-down
Nmng5 sd_g dnb vss vss nmos_rvt l=20n nfin=3 $ nor, its input load close to one switch gate
Nmng6 sd_g en_n vss vss nmos_rvt l=20n nfin=3 $ nor
Nmpg7 sdd_g dn vdd vdd pmos_rvt l=20n nfin=3 $ nand, its input load close to one switch gate
Nmpg8 sdd_g en vdd vdd pmos_rvt l=20n nfin=3 $ nand
Nmng7 sdd_g dn ng7 vss nmos_rvt l=20n nfin=6 $ stack of two, matches the pull-up
Nmng8 ng7 en vss vss nmos_rvt l=20n nfin=6 $ stack of two, matches the pull-up

* steering switches
Nmsu psrc su_g vprop vdd pmos_lvt l=20n nfin=8 $ headroom at 100 ua in ss, at some cost in injection
Nmsud psrc sud_g dummy vdd pmos_lvt l=20n nfin=8 $ same as the output switch
Nmsd nsrc sd_g vprop vss nmos_lvt l=20n nfin=8 $ headroom at 100 ua in ss, at some cost in injection
Nmsdd nsrc sdd_g dummy vss nmos_lvt l=20n nfin=8 $ same as the output switch

* servo holds the dummy branch at vprop
Nmot tail ibias vss vss nmos_rvt l=40n nfin=4 $ 10 ua tail, slews the servo at 20 mv/ns
Nmoi1 omir dummy tail vss nmos_slvt l=40n nfin=4 $ low threshold keeps the tail alive at 0.25 v
Nmoi2 pservo vprop tail vss nmos_slvt l=40n nfin=4 $ low threshold keeps the tail alive at 0.25 v
Nmol1 omir omir vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Nmol2 pservo omir vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
rzero pservo pzero {20k*res_scale}
cservo pzero vss {0.5p*cap_scale}
cdummy dummy vss {1p*cap_scale}

* the unit gates are decoupled because every steering edge kicks them through the
* drain overlap, and the kick would change the current inside the pulse
cgaten ibias vss {50f*cap_scale}
cgatenb nboost vss {50f*cap_scale}
cgatep pservo vss {50f*cap_scale}
cgatepb pboost vss {50f*cap_scale}

cw1 en_n vss {0.15f*wire_scale}
cw2 boost_n vss {0.15f*wire_scale}
cw3 nb1 vss {0.15f*wire_scale}
cw4 boost vss {0.15f*wire_scale}
cw6 nboost vss {0.15f*wire_scale}
cw7 nsrc vss {0.15f*wire_scale}
cw9 pboost vss {0.15f*wire_scale}
cw10 psrc vss {0.15f*wire_scale}
cw11 dummy vss {0.15f*wire_scale}
cw12 tail vss {0.15f*wire_scale}
cw13 omir vss {0.15f*wire_scale}
cw14 pservo vss {0.15f*wire_scale}
cw15 pzero vss {0.15f*wire_scale}
cw16 vprop vss {0.15f*wire_scale}
cw17 en vss {0.15f*wire_scale}
cw18 hold_n vss {0.15f*wire_scale}
cw19 su_g vss {0.15f*wire_scale}
cw20 sud_g vss {0.15f*wire_scale}
cw21 sd_g vss {0.15f*wire_scale}
cw22 sdd_g vss {0.15f*wire_scale}
cw23 ng1 vss {0.15f*wire_scale}
cw24 pg3 vss {0.15f*wire_scale}
cw25 pg5 vss {0.15f*wire_scale}
cw26 ng7 vss {0.15f*wire_scale}
.ends
