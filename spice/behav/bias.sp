* behavioural bias, currents scaled with the capacitor spread as the switched-capacitor resistor does
.subckt bias ref ibias_cp ibias_dac ibias_tail vrest vlow vdd vss
icp vdd ibias_cp {10u*cap_scale}
idac vdd ibias_dac {10u*cap_scale}
itail vdd ibias_tail {10u*cap_scale}
erest vrest vss vdd vss 0.5
elow vlow vss vdd vss {0.5-0.012/0.7}
.ends
