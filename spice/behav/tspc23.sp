* behavioural stand-in for a divider cell used as a dummy load
.subckt tspc23 clk mod_in mod_out p out rst clr set vdd vss
cin clk vss 0.5f
rmod mod_out vss 1meg
rout out vss 1meg
.ends
