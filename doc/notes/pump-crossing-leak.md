# Pump leakage with cp_en low at the slow crossing

With ss transistors at 125 °C, 0.665 V and passives at 0.8, the held-vprop deck read 3.64 nA into vprop while cp_en was low (pump-ssp08-1), against the 1 nA that the leak is held to. The same figure was 0.84 nA at ss (pump-ss-1), 0.82 nA with ff transistors at 125 °C and passives at 0.8 (pump-ffp08-1), and under 0.07 nA in the cold cases. The deck has no PFD, so the change to the reset delay did not move it.

## Cause

While the pump is disabled every unit runs into the dummy branch, the boost units included, so about 110 µA at the slow crossing flows through one dummy switch on each side. The off output switch beside it sees the switch's drop between its source node and vprop. The drops read in the leak window are below.

| Case (run folder) | Unit current (µA) | psrc above vprop (mV) | nsrc below vprop (mV) | Leak (nA) |
|---|---|---|---|---|
| ss, passives 1.2 (leak-ss) | about 83 | 206 | 148 | 0.84 |
| ss, passives 0.8 (leak-ssp08) | about 110 | 255 | 190 | 3.64 |

With passives at 0.8 the bias gives about 40% more current (Icp·R is held, so Icp follows 1/res_scale). At vprop = vdd/2 the 8-fin pmos pair then puts psrc 78 mV below vdd, so the off lvt output switch, whose gate is at vdd, is reverse biased by only 78 mV instead of 127 mV at ss. Its subthreshold current rises about four times for those 49 mV at 125 °C. The nmos side keeps more than 0.14 V of reverse gate bias, so the up side sets the leak and the net current flows into vprop.

The same drop leaves the source units with 78 mV across them under boost, so they run in triode and the servo holds them with a gate 63 mV lower than it would with psrc at 116 mV. That sensitivity decides between the two fixes below.

The figures quoted from DC operating points come from the pump alone, fed the bench's bias current for the case, with cp_en low and vprop at vdd/2 (folder x-dc). They reproduce the bench's leak to within 0.01 nA.

## Fix

The pmos steering pair (output and dummy switch) is 16 lvt fins instead of 8. At the slow crossing psrc sits 148 mV above vprop, and the off output switch leaks 0.10 nA. The nmos pair stays at 8 fins because its off switch already carries enough reverse bias. Since the pump is the same with cp_en low and high, the servo is already settled at the close and the first comparison keeps the steady charge.

The price is the gate charge of the pmos pair, which doubled. The vprop ripple in the lock deck roughly doubled and the charge at zero phase error grew to between -0.012 and -0.066 fC. Icp·R moved by no more than 0.04 mV at any case. In the held deck's 0.4 ns pulses under boost at ss and -40 °C the up current read 81.4 µA against 84.8 µA before, while the first-comparison deck, which runs under boost, gave the same first and steady charges.

| Case (run folder) | Leak before (nA) | Leak (nA) | Icp·R (mV) | First/steady, fb early | First/steady, fb late | Dead zone (ps) | Charge at zero error (fC) | Ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| tt (fix2-tt) | 0.0027 | 0.0025 | 111.18 | 1.003 | 1.052 | 1 | -0.0317 | 0.276 |
| ss (fix2-ss) | 0.84 | 0.0622 | 109.08 | 0.999 | 0.978 | 1 | -0.0254 | 0.236 |
| ff (fix2-ff) | 0.0060 | 0.0058 | 115.33 | 0.992 | 1.011 | 2 | -0.0409 | 0.378 |
| ss, 125 °C, 0.665 V, passives 0.8 (fix2-ssp08) | 3.64 | 0.0969 | 102.84 | 0.999 | 1.000 | 1 | -0.0122 | 0.363 |
| ss, -40 °C, 0.665 V, passives 1.2 (fix2-sscold) | 0.047 | 0.0629 | 107.24 | 0.998 | 0.958 | 1 | -0.0178 | 0.184 |
| ff, 125 °C, 0.665 V, passives 0.8 (fix2-ffp08) | 0.82 | 0.0207 | 111.18 | 1.000 | 1.000 | 1 | -0.0368 | 0.408 |
| ff, -40 °C, 0.735 V, passives 1.2 (fix2-ffp12) | 0.067 | 0.0635 | 115.34 | 0.992 | 1.074 | 5 | -0.0658 | 0.270 |

The first comparison's charge has the right sign at every case.

The dead zone of 5 ps with ff transistors at -40 °C (3 ps before) came from the lock deck's step, not from the pump. With `chgtol=1e-17` the same lock deck gave 1 ps with either pump (see the note on the time step), and the bench now sets it. The whole bench then ran again with the widened pair (fix3 folders). The held and first-comparison decks repeated the figures above, and the lock deck gave the figures below.

| Case (run folder) | Dead zone (ps) | Charge at zero error (fC) | Ripple (mV) |
|---|---|---|---|
| tt (fix3-tt) | 1 | -0.0258 | 0.279 |
| ss (fix3-ss) | 1 | -0.0239 | 0.236 |
| ff (fix3-ff) | 1 | -0.0423 | 0.400 |
| ss, 125 °C, 0.665 V, passives 0.8 (fix3-ssp08) | 1 | -0.0122 | 0.363 |
| ss, -40 °C, 0.665 V, passives 1.2 (fix3-sscold) | 1 | -0.0167 | 0.185 |
| ff, -40 °C, 0.735 V, passives 1.2 (fix3-ffp12) | 1 | -0.0579 | 0.280 |

The case with ff transistors at 125 °C and passives at 0.8 was not run again, and its dead zone of 1 ps comes from the older lock deck (fix2-ffp08).

Note that with vprop at 0.45 V the slow crossing still leaks about 2.5 nA in the DC operating point (6.7 nA with the 8-fin pair), because psrc comes closer to vdd. The bench reads the leak at vdd/2, and the sequencer parks vprop at vlow while the pump is disabled.

## Idle switches, tried first

The first attempt left the steering switches alone and added a 16-fin lvt switch from psrc and from nsrc to the dummy, turned on only while cp_en is low, so that the idle current found a path with a smaller drop and no edge of the PFD moved its gate. It cut the leak to 0.050 nA at the slow crossing (fix1-ssp08) and 0.0022 nA at tt (fix1-tt), with the lock deck's figures as before.

It spoilt the close at the slow crossing. With psrc at 116 mV above vprop while disabled, the source units left triode and the servo settled with their gate at 323 mV. After the enable psrc returned to 255 mV and the gate had to fall to 260 mV, which the servo had not done by the first comparison one reference period later. In a step deck of the pump alone the dummy node was then 35 mV below vprop. The first comparison carried 1.053 times the steady charge with fb early and 0.895 times with fb late (fix1-ssp08), against 0.999 and 1.004 before. At tt the fractions were 0.982 and 1.075 (fix1-tt). The idle switches were therefore removed.

## Deck times

The bench prints the seconds of each deck as below.

| Run folder | Held (s) | Park (s) | Lock (s) | First (s) |
|---|---|---|---|---|
| fix1-ssp08 | 183 | 2 | 229 | 134 |
| fix1-tt | 181 | 2 | 234 | 142 |
| fix2-tt | 152 | 1 | 188 | 145 |
| fix2-ss | 183 | 1 | 217 | 154 |
| fix2-ff | 179 | 2 | 215 | 164 |
| fix2-ssp08 | 151 | 2 | 183 | 133 |
| fix2-sscold | 174 | 2 | 211 | 133 |
| fix2-ffp08 | 176 | 1 | 211 | 132 |
| fix2-ffp12 | 152 | 1 | 190 | 136 |
| fix3-ff | 154 | 2 | 207 | 157 |
| fix3-ffp12 | 155 | 2 | 207 | 157 |
| fix3-tt | 184 | 2 | 216 | 166 |
| fix3-ssp08 | 183 | 2 | 215 | 159 |
| fix3-ss | 164 | 2 | 212 | 155 |
| fix3-sscold | 165 | 2 | 210 | 164 |

The 16-fin pmos pair was checked on the pump bench only. It is held back from spice/cp.sp until the transistor
loop has run with it, because the loop bench's figures at tt sat within 1 ps of its 10 ps limit in the runs of
the same release and were made with the 8-fin pair.

Status: open (pump-crossing-leak); the fix above is made and checked on the pump bench, not yet in the IP
