* idac
.subckt idac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 idac ibias vdd vss

* unit reference
Nmref ibias ibias vss vss nmos_rvt l=40n nfin=100 $ 10 ua over 100 fins gives the 0.1 ua unit

* bit 9
Nmp9 codeb9 code9 vdd vdd pmos_rvt l=20n nfin=8 $ local complement for the dump side
Nmn9 codeb9 code9 vss vss nmos_rvt l=20n nfin=8 $ local complement for the dump side
Nmcs9 mid9 ibias vss vss nmos_rvt l=40n nfin=512 $ 512 units
Nmsw9 idac code9 mid9 vss nmos_rvt l=20n nfin=64 $ same current density as the upper bits
Nmdp9 vdd codeb9 mid9 vss nmos_rvt l=20n nfin=64 $ matches the switch so mid9 holds its level

* bit 8
Nmp8 codeb8 code8 vdd vdd pmos_rvt l=20n nfin=4 $ local complement for the dump side
Nmn8 codeb8 code8 vss vss nmos_rvt l=20n nfin=4 $ local complement for the dump side
Nmcs8 mid8 ibias vss vss nmos_rvt l=40n nfin=256 $ 256 units
Nmsw8 idac code8 mid8 vss nmos_rvt l=20n nfin=32 $ same current density as the upper bits
Nmdp8 vdd codeb8 mid8 vss nmos_rvt l=20n nfin=32 $ matches the switch so mid8 holds its level

* bit 7
Nmp7 codeb7 code7 vdd vdd pmos_rvt l=20n nfin=2 $ local complement for the dump side
Nmn7 codeb7 code7 vss vss nmos_rvt l=20n nfin=2 $ local complement for the dump side
Nmcs7 mid7 ibias vss vss nmos_rvt l=40n nfin=128 $ 128 units
Nmsw7 idac code7 mid7 vss nmos_rvt l=20n nfin=16 $ same current density as the upper bits
Nmdp7 vdd codeb7 mid7 vss nmos_rvt l=20n nfin=16 $ matches the switch so mid7 holds its level

* bit 6
Nmp6 codeb6 code6 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn6 codeb6 code6 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs6 mid6 ibias vss vss nmos_rvt l=40n nfin=64 $ 64 units
Nmsw6 idac code6 mid6 vss nmos_rvt l=20n nfin=8 $ same current density as the upper bits
Nmdp6 vdd codeb6 mid6 vss nmos_rvt l=20n nfin=8 $ matches the switch so mid6 holds its level

* bit 5
Nmp5 codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn5 codeb5 code5 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs5 mid5 ibias vss vss nmos_rvt l=40n nfin=32 $ 32 units
Nmsw5 idac code5 mid5 vss nmos_rvt l=20n nfin=4 $ same current density as the upper bits
Nmdp5 vdd codeb5 mid5 vss nmos_rvt l=20n nfin=4 $ matches the switch so mid5 holds its level

* bit 4
Nmp4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs4 mid4 ibias vss vss nmos_rvt l=40n nfin=16 $ 16 units
Nmsw4 idac code4 mid4 vss nmos_rvt l=20n nfin=2 $ same current density as the upper bits
Nmdp4 vdd codeb4 mid4 vss nmos_rvt l=20n nfin=2 $ matches the switch so mid4 holds its level

* bit 3
Nmp3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs3 mid3 ibias vss vss nmos_rvt l=40n nfin=8 $ 8 units
Nmsw3 idac code3 mid3 vss nmos_rvt l=20n nfin=1 $ minimum, lower density than the upper bits
Nmdp3 vdd codeb3 mid3 vss nmos_rvt l=20n nfin=1 $ matches the switch so mid3 holds its level

* bit 2
Nmp2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs2 mid2 ibias vss vss nmos_rvt l=40n nfin=4 $ 4 units
Nmsw2 idac code2 mid2 vss nmos_rvt l=20n nfin=1 $ minimum, lower density than the upper bits
Nmdp2 vdd codeb2 mid2 vss nmos_rvt l=20n nfin=1 $ matches the switch so mid2 holds its level

* bit 1
Nmp1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs1 mid1 ibias vss vss nmos_rvt l=40n nfin=2 $ 2 units
Nmsw1 idac code1 mid1 vss nmos_rvt l=20n nfin=1 $ minimum, lower density than the upper bits
Nmdp1 vdd codeb1 mid1 vss nmos_rvt l=20n nfin=1 $ matches the switch so mid1 holds its level

* bit 0
Nmp0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmn0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 $ local complement for the dump side
Nmcs0 mid0 ibias vss vss nmos_rvt l=40n nfin=1 $ 1 units
Nmsw0 idac code0 mid0 vss nmos_rvt l=20n nfin=1 $ minimum, lower density than the upper bits
Nmdp0 vdd codeb0 mid0 vss nmos_rvt l=20n nfin=1 $ matches the switch so mid0 holds its level

cw1 ibias vss {0.15f*wire_scale}
cw2 codeb9 vss {0.15f*wire_scale}
cw3 mid9 vss {0.15f*wire_scale}
cw4 codeb8 vss {0.15f*wire_scale}
cw5 mid8 vss {0.15f*wire_scale}
cw6 codeb7 vss {0.15f*wire_scale}
cw7 mid7 vss {0.15f*wire_scale}
cw8 codeb6 vss {0.15f*wire_scale}
cw9 mid6 vss {0.15f*wire_scale}
cw10 codeb5 vss {0.15f*wire_scale}
cw11 mid5 vss {0.15f*wire_scale}
cw12 codeb4 vss {0.15f*wire_scale}
cw13 mid4 vss {0.15f*wire_scale}
cw14 codeb3 vss {0.15f*wire_scale}
cw15 mid3 vss {0.15f*wire_scale}
cw16 codeb2 vss {0.15f*wire_scale}
cw17 mid2 vss {0.15f*wire_scale}
cw18 codeb1 vss {0.15f*wire_scale}
cw19 mid1 vss {0.15f*wire_scale}
cw20 codeb0 vss {0.15f*wire_scale}
cw21 mid0 vss {0.15f*wire_scale}
cw22 idac vss {0.15f*wire_scale}
.ends
