* obuf
.subckt obuf in out vdd vss
Nmp1 n1 in vdd vdd pmos_rvt l=20n nfin=1 $ small load on the ring, weak to pull the trip point below vring/2
Nmn1 n1 in vss vss nmos_lvt l=20n nfin=2 $ strong side sets the trip point for the reduced ring swing
Nmp2 n2 n1 vdd vdd pmos_rvt l=20n nfin=2 $ fanout near two
Nmn2 n2 n1 vss vss nmos_rvt l=20n nfin=2 $ fanout near two
Nmp3 n3 n2 vdd vdd pmos_rvt l=20n nfin=4 $ fanout near two
Nmn3 n3 n2 vss vss nmos_rvt l=20n nfin=3 $ fanout near two
Nmp4 out n3 vdd vdd pmos_rvt l=20n nfin=8 $ 10 ff of clock tree at 5 ghz
Nmn4 out n3 vss vss nmos_rvt l=20n nfin=6 $ 10 ff of clock tree at 5 ghz
cw1 n1 vss {0.15f*wire_scale}
cw2 n2 vss {0.15f*wire_scale}
cw3 n3 vss {0.15f*wire_scale}
cw4 out vss {0.15f*wire_scale}
.ends
