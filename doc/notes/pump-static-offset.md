# Net charge at zero phase error

In a cycle with zero phase error the pump delivers -0.075 fC at tt, -0.11 fC at ss and -0.03 fC at ff, which the loop will cancel with a static phase offset of about 1 to 5 ps (fb late). The held-vprop testbench shows under 0.05 µA net with both sides on, so the charge comes from the switching edges. In the lock testbench the net current dips to about -4 µA as the steering switches turn on and decays over some 30 ps of the both-on pulse, which points at unequal gate feedthrough of the pmos and nmos switches into vprop and at the source and sink nodes settling after the steer.

This is not fixed yet. The next step is to size the pmos switch against the nmos switch, or add half-size dummy switches on vprop, while watching charge_fc_0 in the pump testbench.
