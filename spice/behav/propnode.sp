* behavioural proportional node
.subckt propnode vprop vrest vlow park vdd vss
rprop vprop vrest {4.5k*res_scale}
cprop vprop vss {0.8p*cap_scale}
spark vprop vlow park vss parksw
.model parksw sw vt=0.35 vh=0.01 ron=200 roff=1e12
.ends
