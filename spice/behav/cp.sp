* behavioural charge pump, up raises vprop
.subckt cp up upb dn dnb cp_en cp_boost ibias vprop vdd vss
rbias ibias vss 30k
.param icp=25u
bout vprop vss i = {icp}*(1+3*u(v(cp_boost)-0.35))*u(v(cp_en)-0.35)*(u(v(dn)-0.35)-u(v(up)-0.35))
.ends
