* bandcap
.subckt bandcap node sel selb vdd vss c=10f
Nmn1 node sel top vss nmos_lvt l=20n nfin={max(1, floor(c/2f))} $ one fin per 2 ff keeps the switch rc short against a 20 ps stage
Nmp1 node selb top vdd pmos_lvt l=20n nfin={max(1, floor(c/4f))} $ half the nmos, helps while the node is high
cb top vss {c*cap_scale}
cw1 top vss {0.15f*wire_scale}
.ends
