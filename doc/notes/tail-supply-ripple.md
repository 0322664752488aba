# Supply ripple at the reference frequency

The trim pair compares vprop with vmid. vprop is held to vss by the proportional node's capacitor, while vmid
was a bare divider of the supply, so above about 60 MHz supply ripple reached the pair as a difference of half
its amplitude. vmid is now filtered to vss at about 80 kHz (see the tail noise note), and the tail noise bench
reads 1.16 µV on vmid for 1 mV of 250 MHz ripple at tt (1.20 µV at ss, 1.23 µV at ff), against 546 µV with
the old tail (runs h-tail-noise-tt-6, -ss-6, -ff-6 and scratch old).

The same bench also reads the ring's current for that ripple, with vprop and vring held. It grew from 64 ppm
to 2,416 ppm a millivolt at word 512 at tt (2,243 at ss, 3,195 at ff; runs scratch old and h-tail-noise-tt-6,
-ss-6, -ff-6). Most of it comes through the DAC,
whose reference output device sees the ripple on its source while the bias's ladder holds its gate to vss:
at word 0 the same bench read 680 ppm a millivolt with the 250 nm mirror (scratch split). With the old tail the unfiltered base path
and the unfiltered vmid moved the ring's current the other way and nearly cancelled it. Splitting cmid between
vdd and vss in the divider's ratio brings back only part of that (1,805 against 2,679 ppm a millivolt with half on each rail,
with the 250 nm mirror, scratch split), since the base path is now filtered.

At DC the ring bench reads the pushing at band 4, word 512 and vprop at rest, with the tail, ring and buffers
10 mV either side of the supply and vprop and vmid moved by half the step (supply_pushing_dc_pct_per_v).

| Corner | supply_pushing_dc_pct_per_v | Run |
| --- | --- | --- |
| tt | 38.4 | h-tail-tt-6 |
| ss | 62.4 | h-tail-ss-6 |
| ff | 36.0 | h-tail-ff-6 |

Status: open under supply-ripple-dac. The reference spur depends on the DAC's reference path, which its gate
filter will change, and the figures here hold vring and vprop ideal, so the spur must be judged on the inlock
bench.
