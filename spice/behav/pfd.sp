* behavioural tristate pfd, held reset while en is low
.subckt pfd ref fb en up upb dn dnb vdd vss
ain [ref fb en] [dref dfb den] pfdin
.model pfdin adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
apull one pfdhigh
apulldown zero pfdlow
.model pfdlow d_pulldown
.model pfdhigh d_pullup
aup one dref zero drst qup qupb pfdff
adn one dfb zero drst qdn qdnb pfdff
.model pfdff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
aand [qup qdn] dboth pfdand
.model pfdand d_and rise_delay=35p fall_delay=5p
ainv den denb pfdinv
.model pfdinv d_inverter rise_delay=1p fall_delay=1p
aor [dboth denb] drst pfdor
.model pfdor d_or rise_delay=1p fall_delay=1p
aout [qup qupb qdn qdnb] [up upb dn dnb] pfdout
.model pfdout dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends
