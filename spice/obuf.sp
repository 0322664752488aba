* obuf
.subckt obuf in out vdd vss
Nmp1 n1 in vdd vdd pmos_rvt l=20n nfin=56 $ half the nmos, weak to pull the trip point below vring/2; 168 fins in the stage keep threshold mismatch under 0.3 ps of edge at ff, the worst corner
Nmn1 n1 in vss vss nmos_lvt l=20n nfin=112 $ strong side sets the trip point for the reduced ring swing
Nmp2 out n1 vdd vdd pmos_rvt l=20n nfin=16 $ 10 ff of clock tree at 5 ghz in one stage, since every further stage adds its own delay mismatch; 24 fins stalled the 3 ps step at ff on the lightly loaded dummy outputs
Nmn2 out n1 vss vss nmos_rvt l=20n nfin=12 $ 10 ff of clock tree at 5 ghz
cn1 n1 vss {4f*cap_scale} $ slows the first stage's edge, which the 3 ps step could not follow at ff behind a sharp input edge (the div bench's 20 ps clock)
cw1 n1 vss {0.15f*wire_scale}
cw2 out vss {0.15f*wire_scale}
.ends
