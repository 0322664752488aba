* behavioural divider for the fallback loop: a state machine from div_state.txt in the run folder,
* written by the bench for its ratio, whose first rising edge comes n clock edges after rst falls
.subckt div clk ratio2 ratio1 ratio0 rst fb vdd vss
ain [rst clk] [drst dclk] divin
.model divin adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
alow zero divlow
.model divlow d_pulldown
acount [zero] dclk drst [dfb] divcount
.model divcount d_state clk_delay=1p reset_delay=1p state_file="div_state.txt" reset_state=0
aout [dfb] [fb] divout
.model divout dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends
