# Pump testbench stalls on a reference edge

Once the bias block was in the pump testbench and the pump's units ran while it was disabled, the first-comparison deck stopped at 28 ns, on a falling edge of the reference source, with "timestep too small" (2.5e-24 s) on the pump's output current. The park deck stopped in the same way at the first rising edge when its maximum step was 10 ps. This is the stall of the closed-loop decks described in the note on KLU.

Every pump deck now runs trap with `xmu=0.45`, and the decks that carry the bias keep a maximum step of 5 ps or less. Both stalls went through with these settings at tt and ss. Decks that start the bias from cold ramp the supply over 1 ns, because with the pump-current core of the bias their operating point at full supply needed gmin stepping that ngspice reported as failed.

## Stall at ff

At ff the first-comparison deck stopped at 210.051 ns with "timestep too small" at node ref_in, with a 5 ps or a 4 ps maximum step and with `klu=0`, and the same stop showed with ff transistors and passives at 1.2. The reference edge of the first comparison with fb late is at 210 ns, so the stop came 51 ps after it, as the PFD's up output rose.

The deck was cut at 216 ns and run with one change at a time. Every stop fell about 50 ps after a reference edge, where up rises, and no single element carried it. Removing the `.meas` lines from the variant with plain load devices took away its stop at 4.03 ns, which shows that the edge that fails depends only on the history of the step.

| Change to the deck (run folder) | Result |
|---|---|
| none (x-ff) | stops at 210.051 ns |
| 20 fF on ref_in and fb_in (x-ff-pin) | stops at 166.053 ns |
| sources straight onto ref_in and fb_in (x-ff-nor) | stops at 210.051 ns, at xrefbuf.mid |
| load inverters on ref and fb as plain rvt devices (x-ff-plain) | stops at 4.029 ns |
| as above, with 1 fF on their outputs (x-ff-ol-plain) | stops at 170.053 ns |
| load inverters as 0.5 fF (x-ff-capload) | runs |
| as above, with 20 fF on ref_in and fb_in (x-ff-capload-pin) | stops at 170.053 ns |
| `itl4=50` (x-ff-itl4) | stops at 210.051 ns |
| `trtol=1` (x-ff-trtol) | stops at 210.051 ns |
| `chgtol=1e-16` (x-ff-chg16) | stops at 166.021 ns |
| `chgtol=1e-17` (x-ff-chg17) | runs |
| 3 ps step (x-ff-step3) | runs |
| 1 ps step (x-ff-step1) | runs |

ngspice names the first node in its order that fails the convergence test, and ref_in is the first node that no source fixes, so the name says nothing about the cause.

## Cause

With `trtol=1` the deck stopped at the same instant, so the truncation error had never limited the step. ngspice measures that error against chgtol, whose default of 1e-14 C is about a hundred times the charge that a PFD or steering node swings (0.1 to 0.3 fF at 0.7 V). The step therefore stayed at the 5 ps maximum through every edge, and the saved waveforms (x-ff-raw) show 5 ps steps up to the stop, shortened only at the corners of the sources. At ff and -40 °C the PFD outputs swing in about 8 ps, and in the last step before the stop up rose by 0.26 V and upb fell by 0.40 V. At some such edge Newton fails from the predicted point, and every shorter step fails as well, down to ngspice's least step.

The coarse step also showed in the charge. The steady charge with fb late read 4.29 fC with 5 ps steps against 3.89 fC with a 1 ps step.

| Deck at ff to 216 ns (run folder) | First, fb early (fC) | Steady, fb early (fC) | Steady, fb late (fC) | CPU (s) |
|---|---|---|---|---|
| 1 ps step (x-ff-step1) | -3.976 | -3.977 | 3.886 | 382 |
| 3 ps step (x-ff-step3) | -4.033 | -4.030 | 3.814 | 114 |
| 5 ps step, `chgtol=1e-17` (x-ff-chg17) | -4.002 | -4.002 | 3.911 | 108 |
| 5 ps step, load inverters as capacitors (x-ff-capload) | -3.987 | -3.961 | 4.292 | 87 |

## Fix

The first-comparison deck sets `chgtol=1e-17`. The step then shortens at each edge and returns to 5 ps between edges, at about the cost of a 3 ps step and closer to the 1 ps result. The other decks keep their settings: the lock deck runs at 1 ps, and the held-vprop deck averages its currents away from the edges.

With the old PFD and this setting the whole deck also ran at ff (old-ff-first, 4.07 fC at the first comparison with fb late) and with ff transistors and passives at 1.2 (old-ffp12-first, 2.84 fC), 168 s each, so the fix does not rest on the change to the PFD.

The whole testbench ran with this deck at the three corners and the four crossing cases. The figures below are its first-comparison charges, with the time of that deck.

| Case (run folder) | First, fb early (fC) | Steady, fb early (fC) | First, fb late (fC) | Steady, fb late (fC) | Deck (s) |
|---|---|---|---|---|---|
| tt (pump-tt-1) | -3.192 | -3.186 | 3.213 | 3.100 | 152 |
| ss (pump-ss-1) | -2.579 | -2.583 | 2.565 | 2.565 | 169 |
| ff (pump-ff-1) | -4.052 | -4.055 | 4.117 | 3.972 | 182 |
| ss, -40 °C, 0.665 V, passives 1.2 (pump-sscold-1) | -2.577 | -2.578 | 2.573 | 2.694 | 201 |
| ss, 125 °C, 0.665 V, passives 0.8 (pump-ssp08-1) | -3.421 | -3.426 | 3.352 | 3.338 | 196 |
| ff, 125 °C, 0.665 V, passives 0.8 (pump-ffp08-1) | -3.935 | -3.936 | 3.873 | 3.836 | 178 |
| ff, -40 °C, 0.735 V, passives 1.2 (pump-ffp12-1) | -2.729 | -2.742 | 2.871 | 2.648 | 157 |

## Charges near zero error in the lock deck

The lock deck's 1 ps step did not resolve the edges either. With the default chgtol the step stays at 1 ps through the PFD and switch edges, and with ff transistors at -40 °C, 0.735 V and passives at 1.2 the charges of the cycles near zero error moved by up to 0.017 fC when the same deck ran with `chgtol=1e-17` (pump-ffp12-1 against x-ffp12-lock-base). That is 40% of the charge expected at 2 ps, so the dead zone read 3 ps, and 5 ps once the pmos steering pair was widened (fix2-ffp12). With the tighter setting both pumps gave 1 ps (x-ffp12-lock-base and x-ffp12-lock-wp16, about 195 s each). The lock deck now sets `chgtol=1e-17` as well.

Status: fixed
