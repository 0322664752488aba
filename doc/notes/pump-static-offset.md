# Net charge at zero phase error

In a cycle with zero phase error the first pump delivered -0.075 fC at tt, -0.11 fC at ss and -0.03 fC at ff, which the loop would cancel with a static phase offset of about 1 to 5 ps (fb late). The held-vprop testbench shows under 0.05 µA net with both sides on, so the charge comes from the switching edges. In the lock testbench the net current dips to about -4 µA as the steering switches turn on and decays over some 30 ps of the both-on pulse, which points at unequal gate feedthrough of the pmos and nmos switches into vprop and at the source and sink nodes settling after the steer.

Since the pump change that drives each steering switch through a nand or nor gate with the enable (see the note on the first comparison), the pump testbench reads +0.006 fC at tt, +0.013 fC at ss and +0.020 fC at ff at zero error (runs pump-tt-7, pump-ss-7 and pump-ff-8). The switches have not been sized against each other and no half-size dummies were added on vprop, which remain the next step if the charge must come down further, watched with charge_fc_0.

Once the pmos pair was widened to 16 fins for the leak at the slow crossing, the figures became -0.032 fC at tt, -0.025 fC at ss and -0.041 fC at ff (fix2-tt, fix2-ss and fix2-ff).

Fixed in effect: 0.04 fC at the pump current of about 30 µA is about 1.3 ps of the PFD's phase, and in lock the integral path holds the phase at the BBPD's offset, so the switch sizing was left as it is.
