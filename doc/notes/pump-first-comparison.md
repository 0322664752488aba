# Pump current at the first comparison after the close

In the whole-transistor loop at tt the first comparison after the close found the feedback edge 36 ps early.
The PFD behaved: down rose 40 ps after the feedback edge, up 40 ps after the reference edge, and both fell
together 55 ps later. Yet vprop fell only 1 mV while down was on alone and rose 8 mV in the 55 ps with both
switches on, and it kept that step. The error then grew from -38 to -66 ps before the later comparisons,
which pumped the right way, turned it. The same first-cycle growth showed at ss.

## Cause

While cp_en was low the pump parked the gates of every unit at the rails, so no current ran in the dummy
branch and the servo was open. In the pump testbench at tt the dummy node drifted up to 0.69 V and the servo
output ran to the supply. At the enable the sink gates and their 50 fF were connected back to the bias
diode, whose node fell from 0.39 V to 0.08 V and took about 3 ns to recover, while the servo slewed back from
the rail. The first comparison comes one reference period after the enable, in the middle of that recovery,
with the source and sink currents far from each other and from their settled values.

## Fix

This is fixed. The units now run while the pump is disabled, and the servo stays closed around the dummy
branch. cp_en only steers: each of the four steering switches is driven through a nand or nor gate with the
enable, so while cp_en is low the output switches are held off and both dummy switches on, whatever the PFD
drives. The boost units also run while the pump is disabled, so a close under cp_boost starts with the servo
settled at the boosted current. The price is the boosted current, about 100 µA at tt, drawn while the pump
waits.

The pump testbench holds cp_en low for 160 ns, raises cp_en and cp_boost together 50 ps after a reference
edge, and compares the charge of the first comparison, with the feedback edge 30 ps early, with the charge of
the same error 40 ns later. It then disables the pump for 100 ns and closes it again with the feedback edge
30 ps late.

With the old pump and PFD the same deck at tt gave +6.22 fC at the first comparison with fb early, against -3.51 fC in steady state, and +0.79 fC with fb late, against 2.70 fC. With the fix it gave the figures below, in runs made after the PFD's reset delay became a resistor and the deck's charge tolerance was tightened (see the notes on the reset width and on the time step).

| Case (run folder) | First, fb early (fC) | Steady, fb early (fC) | First, fb late (fC) | Steady, fb late (fC) |
|---|---|---|---|---|
| tt (pump-tt-1) | -3.192 | -3.186 | 3.213 | 3.100 |
| ss (pump-ss-1) | -2.579 | -2.583 | 2.565 | 2.565 |
| ff (pump-ff-1) | -4.052 | -4.055 | 4.117 | 3.972 |

Before the charge tolerance was tightened the deck stopped at ff on "timestep too small" at 210 ns, and the late close at ff had not been run.

The growth of the error after the close in the whole-transistor loop is therefore not the pump's, and it stays open in the loop as iliq:spec:lock_correction_sign in signoff/pending.

Status: fixed
