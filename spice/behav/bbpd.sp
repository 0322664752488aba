* behavioural bang-bang detector, late when ref is already high at the feedback edge
.subckt bbpd fb ref late vdd vss
ain [fb ref] [dfb dref] bbin
.model bbin adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
aff dref dfb nset nreset q qb bbff
apull nset bblow
apull2 nreset bblow
.model bblow d_pulldown
.model bbff d_dff clk_delay=15p rise_delay=1p fall_delay=1p
aout [q] [late] bbout
.model bbout dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.ends
