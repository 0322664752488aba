# idac: sizing the segmented DAC for the mismatch case

The segmented DAC (five unary bits, five binary) is not built yet, and spice/idac.sp is still the binary DAC of design review R17. This note keeps what the hand runs at tt showed, so that the sizing starts from them. They were run outside the bench, with an ideal 10 µA into the reference and every cell's drain held at 0.3 V.

## Mismatch against size

The mismatch case draws one delvtrand for each device, with σ = 25 mV/√nfin whatever the length. A long device drawn as one instance therefore averages nothing, and a stack of gates in series averages over every gate. With 30 seeds, the spread of the DNL at the 31 segment carries was:

| Unit cell | σ at the segment carries |
|---|---|
| one fin an LSB, one device 4 µm long | 2.52 LSB |
| one fin an LSB, eight gates of 0.5 µm in series | 0.86 LSB |
| eight fins an LSB, eight gates of 4.25 µm in series | 0.31 LSB |

The spread follows √63 · (gm/Id) · 25 mV / √(gates × fins an LSB), with gm/Id near 12 /V at 0.4 µA·µm a fin. The worst of 16 seeds over 31 carries lies near 3.2σ. To hold ±1 LSB, gates × fins an LSB must therefore reach about 120.

## Why the obvious sizes fail

The LSB is near 0.1 µA. Strong inversion then takes about 4 µm of channel for each fin, so the gate area grows with the square of the fins an LSB. At 1.1 fF a fin and µm, 16 fins an LSB in ten gates (68 µm in all) put about 1 nF on ibias, which a 10 µA mirror charges in tens of µs. One fin an LSB in a 4 µm stack keeps the array near 5 pF, but it needs about 120 gates a stack, or some 4,500 devices. That is far beyond a 16-seed case of about 4 CPU minutes.

## Operating point

A trial netlist with a transistor thermometer decoder (about 730 devices) had no DC operating point. Gmin and source stepping both failed with NaN node voltages, with or without rshunt, and so did DC sweeps over the code. Code lines made with floor() in B sources also stop Newton at the first change of a bit. Runs of the DAC must therefore start from uic, as the loop decks do. This rules out a DC sweep for the mismatch seeds and leaves transient runs, whose cost grows with the device count.

Open, listed in signoff/pending as idac-segmented.
