# Tail noise above the loop bandwidth

The ring's current was a 441-fold copy of one 10 µA branch of the bias block, with no filter anywhere on the
way. The white noise of the bias block's output devices, of the ripple ladder's resistors and of the tail's
own diode therefore reached the ring whole above the 5.3 MHz loop bandwidth. With the old tail the tail noise
bench reads -129.3 dB/Hz at 5 MHz at tt (scratch run old, the bench deck on the tail of 37b5aea), against the
-152 dB/Hz of the tail_noise row.

## Design

The base mirror's gate is now filtered. rgate (10 MΩ) and cgate (1.4 pF) sit between the diode Nmn1 and the
gate of Nmn2, with a corner near 11 kHz, so every 10 µA device of the bias block that feeds the tail is cut by
more than 50 dB at 5 MHz. Above the corner the resistor's own noise at the gate falls as 1/(R·C²), so R is large
and C is only as large as the bias's 10 µA can charge within the start-up window. The mirror is 150 nm long,
which lowers Nmn2's gm/ID from about 21 to 14 and with it both its own noise and rgate's share. At 250 nm the
gate leakage of Nmn2 dropped 3.4 mV across a 20 MΩ rgate at ss, and the ring lost range (see below), so the
length stops at 150 nm and rgate at 10 MΩ. Nmn2 has 220 fins against the diode's 6, which restores the ring
current that the short mirror's drain mismatch gave.

The trim's reference vmid is filtered to vss as vprop is. A 20 kΩ / 20 kΩ tap feeds vmid through 2 MΩ into
1 pF, so the tap's and the resistor's noise is cut near 80 kHz.

A start-up bypass holds both filters short while the bias settles. An slvt switch (Nmsg) ties the gate to the
diode, and a second one (Nmsm) ties vmid to the tap, while the node start is high. start is the inverse of a
timer node that a one-fin copy of the diode Nmn1, turned by a pmos mirror, charges into 0.45 pF. The timer's
current follows the bias current and the capacitor follows cap_scale, so the release does not follow the
passives' spread. It comes before the end of the ring bench's 160 ns settle at every corner, and after the
bias block's overshoot everywhere but at ff (see below). The timer starts at zero under uic as on a supply ramp, so a deck that restores only
the bias block's state still gets the bypass. At the operating point the timer sits at vdd and start at vss,
which the noise bench checks.

## Start-up

A 160 ns transient of the ring bench's settle deck at tt (scratch run settle, with cgate at 1 pF and the timer
on 0.4 pF) showed the tail current within 0.1% of its final value at 95 ns and the bypass released at 108 ns.
The bias block's output overshoots by about 4% near 40 ns on its way up, so the bypass must not release
before the bias has settled, or the gate keeps the overshoot for the filter's 14 µs time constant.

The timer was first charged by a one-fin copy of the tail's diode, whose current follows the ring's and is
half as large again at ff as at tt. On 0.3 pF the bypass was still releasing when the ring bench's 120 ns
settle ended at ss (start at 0.36 V), and the ring deck's operating point then failed gmin stepping (run
h-tail-ss-3). On 0.2 pF the bypass released at ff before the overshoot had gone, and the gate kept 36.4 mV
above its diode: the ring ran from 5.19 to 10.52 GHz with 4.0% of band overlap (run h-tail-ff-4). On 0.35 pF,
with the ring bench's settle at 160 ns, the gate still kept 8.9 mV at ff (run h-tail-ff-5, stopped after its
settle). The timer now runs from a one-fin copy of Nmn1, so it follows the bias current, on 0.45 pF. The ring
bench prints the gate's offset from its diode at the end of its settle (tail_gate_offset_mv) and the bypass's
control (tail_start_v).

| Corner | tail_gate_offset_mv | tail_start_v | Run |
| --- | --- | --- | --- |
| tt | -0.134 | 0.0002 | h-tail-tt-6 |
| ss | -0.384 | 0.0310 | h-tail-ss-6 |
| ff | 2.278 | 0.0000 | h-tail-ff-6 |
| ss at -40 °C | -0.131 | 0.0239 | h-tail-sscold-6 |

At ss the offset is the gate leakage's drop across rgate. At ff the bypass still releases while the bias
recovers from its overshoot, and 2.3 mV on the gate moves the base current by about 3%, which the filter then
holds for some 14 µs.

The loop and model benches keep only the bias block's state between their settle and their later decks, so
the tail's gate, vmid and timer start at zero under uic in every loop deck. The bypass then charges the gate
from the bias's 10 µA, which takes some 50 ns before the ring draws its current. Those benches must carry the
tail's nodes (xdut.xtail in the loop bench, xtail in the model bench's bias state) as they carry the bias's.

## Figures

The tail noise bench runs .noise on the tail and the DAC at band 4, word 512 and vprop at rest, with the ring
replaced by a source that holds vring at the voltage that the ring bench reads at that point. The bias block
has no operating point, so its mirror reference is fed by an ideal current at the bias current that the ring
bench reads, and the ripple ladder and the output devices are copied at their sizes.

| Corner | Run | Total at 1, 5, 10 MHz (dB/Hz) | Tail at 5 MHz | DAC devices at 5 MHz | Bias copies at 5 MHz |
| --- | --- | --- | --- | --- | --- |
| tt | h-tail-noise-tt-6 | -141.97, -145.32, -146.03 | -151.12 | -153.84 | -147.57 |
| ss | h-tail-noise-ss-6 | -144.21, -146.46, -147.00 | -152.20 | -154.29 | -148.90 |
| ff | h-tail-noise-ff-6 | -138.97, -144.10, -145.08 | -149.31 | -153.05 | -146.53 |

The bias copies reach the ring through the DAC only, whose reference gate has no filter yet (Nmp15, the tail's
own input, is below -190 dB/Hz). Until the DAC's reference is filtered the row is set by the DAC's path.

The tail's own share misses -152 dB/Hz by about 1 dB at tt and 2.7 dB at ff, where rgate and cgate are 20% smaller
and rgate reaches -155.0 dB/Hz. Its largest sources are the diode Nmp1 and the mirror Nmn2. Three sizings were recorded at tt with vring held at 0.45 V:

| Attempt | Sizes | Tail share at 5 MHz (dB/Hz) | Run |
| --- | --- | --- | --- |
| 1 | filter of 20 MΩ and 1 pF, mirror at 40 nm | -150.0 (Nmn2 -154.5, Nmp1 -155.3, rgate -156.6) | scratch n1 |
| 2 | mirror at 250 nm | -151.2 (Nmp1 -155.0, Nmn2 -156.2, rgate -162.0) | scratch sweep, h-tail-noise-tt-3 |
| 3 | mirror at 400 nm, Nmp1, Nmp2 and Nmt at 80 nm, Nmp2 with 3600 fins | -151.8, with 2.2 mV of gate drop across rgate and the trim's share moved | scratch sweep |

A device's relative noise falls only as its overdrive and current rise, and the base branch cannot carry
more current without shrinking the DAC's share of the range. The remaining step needs the DAC's reference
filtered and, for the tail itself, more current in the diode branch with the DAC scaled with it.

## Ring rows

The ring bench on the final tail meets its rows at tt, ss and ff.

| Corner | range_bottom, range_top (GHz) | band_overlap (%) | ring_gain_word0, ring_gain_wordfull (1/V) | Runts | Run |
| --- | --- | --- | --- | --- | --- |
| tt | 2.933, 6.587 | 38.62 | 1.2336, 1.2452 | 0 | h-tail-tt-6 |
| ss | 2.417, 5.088 | 38.52 | 1.0379, 0.9456 | 0 | h-tail-ss-6 |
| ff | 3.537, 8.036 | 35.15 | 1.1351, 1.1864 | 0 | h-tail-ff-6 |
| ss at -40 °C | 2.623, 5.675 | 46.93 | 1.3960, 1.3612 | 0 | h-tail-sscold-6 |

At the slow and cold crossing the relative gain is still above 1.32/V (1.396 and 1.361 against 1.386 and 1.367
before), so the change does not mend it.

## Range at ss

With the mirror at 250 nm, 205 fins and rgate at 20 MΩ the ring bench at ss read range_top 4.93 GHz against
5.0 (run h-tail-ss-2): the longer mirror lost the extra current that the 40 nm mirror's drain mismatch had given,
and the gate leakage took 3.4 mV across rgate at 125 °C. The final sizes give 5.09 GHz at ss (run h-tail-ss-6).

Status: open under iliq:spec:tail_noise, tail-startup-ff and loop-tail-state. The range at ss is fixed.
