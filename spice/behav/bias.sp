* behavioural bias: tail and dac currents follow the capacitor spread, the pump current the resistor spread
.subckt bias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss
icp vdd ibias_cp {10u/res_scale}
idac vdd ibias_dac {10u*cap_scale}
itail vdd ibias_tail {10u*cap_scale}
erest vrest vss vdd vss 0.5
elow vlow vss vdd vss {0.5-0.012/0.7}
.ends
