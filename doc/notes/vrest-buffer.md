# vrest: a buffered rest level

vrest was the 35 kΩ / 35 kΩ tap of the divider that also made vlow, with 6 pF split between the rails. Its
17.5 kΩ source sat behind the proportional node's 3.3 kΩ, so the pump's average current during pull-in moved it
with a time constant near 136 ns, a slow pole and zero near the loop bandwidth that the model, holding vrest
ideal, did not have. In the loop bench's CI run of 01772ce vrest fell from 351.05 to 348.27 mV through the park
and the two closes.

## Design

A two-stage buffer in unity gain copies a tap at half the supply onto vrest, and vlow hangs from vrest through
its own divider.

| Device | Role | Size | Current at tt |
| --- | --- | --- | --- |
| rt1, rt2 | tap at vdd/2, 0.125 pF to each rail | 70 kΩ each, times res_scale | 5 µA |
| Nmb1 | tail of the input pair, mirrored from the resistor core's nr | nmos rvt, l=40n, 12 fins | 5 µA |
| Nmb2, Nmb3 | input pair, vrest on the diode side | nmos slvt, l=40n, 8 fins | 2.5 µA each |
| Nmb4, Nmb5 | mirror load | pmos rvt, l=40n, 4 fins | 2.5 µA each |
| Nmb6 | output | pmos rvt, l=40n, 64 fins | 40 µA |
| Nmb7 | output sink, mirrored from nr | nmos rvt, l=40n, 72 fins | 30 µA |
| crup, crdn | output capacitance, to each rail | 3 pF each, times cap_scale | |
| rd2, rd3 | vlow divider from vrest | 1.2 kΩ and 33.8 kΩ, times res_scale | 10 µA |

The 6 pF on vrest sets the dominant pole, so the output impedance stays near 1/(A1·gm) of the two stages up to
the loop's crossing and falls with the capacitance above it. The second pole, at the first stage's output, lies
far enough above that crossing for the step response to ring for only a few nanoseconds. The output device
carries sixteen load units at sixteen times their current, so the buffer has no systematic offset, and the
level moves by less than 0.1 mV from the old divider at every corner.

The bias currents come from the resistor core, which carries none of the switched-capacitor ripple, and follow
1/res_scale. The sink is 25 µA at ss and 37.5 µA at ff, and the output keeps at least 15 µA in hand when the pump
pushes 20 µA into vrest.

vlow must not hang from the tap. Parked, the park switch joins vprop to vlow and R then joins vrest to vlow. With
vlow on the tap's divider this closed a loop through the buffer (vrest, R, vlow, 1.2 kΩ, the tap, the buffer)
with a gain near 0.25 that settled both at about 400 and 390 mV at tt. The first attempt did exactly that, and the
model bench's settle deck (run h-vrest-model-tt-1), which holds park for 120 ns, left vrest at 386.8 mV and vlow
at 376.6 mV. From vrest's own divider, vlow rises to 341.1 mV while parked (8.9 mV below vrest, as the old
divider gave) and vrest stays within 0.1 mV.

## Impedance

The bias bench steps 20 µA into vrest at 400 ns, holds it for 40 ns, and then steps it to -20 µA for 40 ns. The
impedance is the larger of the DC value (the last 10 ns of each step) and the peak over each 40 ns, and the row
vrest_impedance judges it as a share of R at the corner's res_scale (at most 0.1, R/10). The 40 ns cover one
period of 25 MHz, five times the loop bandwidth.

| Corner | vrest before, after (mV) | vrest - vlow (mV) | DC (Ω) | Worst over 40 ns (Ω) | Share of R | Bias power (µW) | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 350.00, 349.94 | 12.00 | 33.2 | 102.6 | 0.031 | 87.87 (59.41 before) | h-vrest-bias-tt-4 |
| ss | 332.50, 332.45 | 11.39 | 85.2 | 147.8 | 0.037 | 78.07 (55.50 before) | h-vrest-bias-ss-4 |
| ff | 367.50, 367.44 | 12.59 | 16.5 | 77.3 | 0.029 | 103.57 | h-vrest-bias-ff-4 |

The levels before come from the bias bench on the old divider (runs h-vrest-base-tt and h-vrest-base-ss), which
reads exactly its ratio of the supply, and at ff from that ratio. The tail current, ripple and settling are
unchanged at tt and ss, and at ff the ripple reads 26.6 ppm against 25.4.

The committed bias bench also ran once at each temperature crossing by hand, with a header that sets the case.

| Case | vrest (mV) | DC (Ω) | Worst over 40 ns (Ω) | Share of R | Ripple (ppm), settling (ns) | Run |
| --- | --- | --- | --- | --- | --- | --- |
| ss, -40 °C, 0.665 V, passives 1.2 | 332.43 | 30.4 | 96.1 | 0.024 | 69.5, 79.8 | cross-sscold |
| ff, 125 °C, 0.665 V, passives 0.8 | 332.48 | 52.5 | 120.9 | 0.046 | 13.3, 83.3 | cross-ffhot |

In cross-sscold the bench's printed lines were lost to a redirection, and the figures were worked from that run's
own measures by the bench's formulas.

## Start

Every loop deck starts under uic from a saved state. The buffer's output is kicked by about ±5 mV in the first
10 ns and lies within 0.05 mV of its level by 20 ns, and the tap, whose 0.25 pF settles in 8.75 ns, drifts by under
0.5 mV for some 30 ns (the model bench's vrest deck from the settle run of h-vrest-model-tt-2, repeated with its
waveform written). The bias settle is unchanged: bias_settle reads 62.6 ns at tt, as before.

## Model

The model bench's tables measure vrest's source resistance (vrest_r) in a deck of its own, a 20 µA step into
vrest from the settled bias, read after 20 ns. Its capacitance (vrest_c) is the netlist's 6 pF times the
cap_scale read back from that deck, because the buffer's response is far faster than a reference cycle. The
model carries vrest as a second node with that source behind it, moved by the current through R and integrated
exactly between events as the sum of the network's two modes. While parked, vprop is held at vlow and vrest
relaxes through R and its source. A table with vrest_r or vrest_c missing, not finite or not positive is refused.

At tt the deck reads 32.2 Ω, and the model bench gives a lock time of 1.054 µs, 5.30 to 5.77 MHz of bandwidth,
1.03 dB of peaking and no runt pulses (run h-vrest-model-tt-3; the CI run of 01772ce, with vrest ideal, gave 1.03 µs,
5.23 to 5.54 MHz and 1.01 dB). On those tables with the old divider's 17.5 kΩ and 7.8 pF in place of the buffer,
the loop model gives 9.50 to 9.77 MHz and 3.87 dB, so the model that held the old vrest ideal was optimistic by
that much.

Status: fixed for the impedance and the model. model_agreement waits for the loop bench on this design.
