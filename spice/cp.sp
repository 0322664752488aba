* cp
.subckt cp up upb dn dnb cp_en cp_boost ibias vprop vdd vss

* enables
Nmpe1 en_n cp_en vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmne1 en_n cp_en vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb1 boost_n cp_en vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb2 boost_n cp_boost vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb1 boost_n cp_en nb1 vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb2 nb1 cp_boost vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nmpb3 boost boost_n vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmnb3 boost boost_n vss vss nmos_rvt l=20n nfin=1 $ static control, minimum

* sink units, 25 ua and 75 ua more under boost
Nmnd ibias ibias vss vss nmos_rvt l=40n nfin=4 $ 2.5 ua a fin, long for matching and flicker
Nmtn1 ngate cp_en ibias vss nmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmtp1 ngate en_n ibias vdd pmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmto1 ngate en_n vss vss nmos_rvt l=20n nfin=1 $ parks the unit gate when disabled
Nmtn2 nboost boost ibias vss nmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmtp2 nboost boost_n ibias vdd pmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmto2 nboost boost_n vss vss nmos_rvt l=20n nfin=1 $ parks the boost gate
Nmsk1 nsrc ngate vss vss nmos_rvt l=40n nfin=10 $ 2.5 times the diode for 25 ua
Nmsk2 nsrc nboost vss vss nmos_rvt l=40n nfin=34 $ three units, plus four fins for the switch drop at 100 ua

* source units, gate set by the servo
Nmtn3 pgate cp_en pservo vss nmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmtp3 pgate en_n pservo vdd pmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmto3 pgate cp_en vdd vdd pmos_rvt l=20n nfin=1 $ parks the unit gate when disabled
Nmtn4 pboost boost pservo vss nmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmtp4 pboost boost_n pservo vdd pmos_rvt l=20n nfin=1 $ gate pass, no dc current
Nmto4 pboost boost vdd vdd pmos_rvt l=20n nfin=1 $ parks the boost gate
Nmsc1 psrc pgate vdd vdd pmos_lvt l=40n nfin=12 $ lvt and wide, keeps 25 ua at vprop 0.45 v in ss at 125 c
Nmsc2 psrc pboost vdd vdd pmos_lvt l=40n nfin=42 $ scaled as the sink units

* steering switches
Nmsu psrc upb vprop vdd pmos_lvt l=20n nfin=8 $ headroom at 100 ua in ss, at some cost in injection
Nmsud psrc up dummy vdd pmos_lvt l=20n nfin=8 $ same as the output switch
Nmsd nsrc dn vprop vss nmos_lvt l=20n nfin=8 $ headroom at 100 ua in ss, at some cost in injection
Nmsdd nsrc dnb dummy vss nmos_lvt l=20n nfin=8 $ same as the output switch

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
cgaten ngate vss {50f*cap_scale}
cgatenb nboost vss {50f*cap_scale}
cgatep pgate vss {50f*cap_scale}
cgatepb pboost vss {50f*cap_scale}

cw1 en_n vss {0.15f*wire_scale}
cw2 boost_n vss {0.15f*wire_scale}
cw3 nb1 vss {0.15f*wire_scale}
cw4 boost vss {0.15f*wire_scale}
cw5 ngate vss {0.15f*wire_scale}
cw6 nboost vss {0.15f*wire_scale}
cw7 nsrc vss {0.15f*wire_scale}
cw8 pgate vss {0.15f*wire_scale}
cw9 pboost vss {0.15f*wire_scale}
cw10 psrc vss {0.15f*wire_scale}
cw11 dummy vss {0.15f*wire_scale}
cw12 tail vss {0.15f*wire_scale}
cw13 omir vss {0.15f*wire_scale}
cw14 pservo vss {0.15f*wire_scale}
cw15 pzero vss {0.15f*wire_scale}
cw16 vprop vss {0.15f*wire_scale}
.ends
