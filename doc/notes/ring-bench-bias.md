# Ring bench on an ideal bias

The ring bench fed the tail 10 µA times cap_scale and an ideal DAC current, so the range rows, the two crossing rows among them, did not carry the bias block's temperature drift or its spread.

The bench now takes its currents from the bias block, clocked by a 250 MHz reference that is periodic from t = 0, and from the DAC, whose code lines are driven through kit inverters as in the IP. The bias, DAC and tail are settled for 120 ns with a 100 Ω resistor in place of the ring, and the ring's transient starts from that state. The bias currents, vrest, vlow, the applied vprop, and the word and band read back from the code and band lines are printed with the figures, and a point whose word or band differs from the intended one stops the bench.

The first version started the ring's transient under uic. The supply nodes were left out of the settled state, so the capacitors from vrest and vlow to vdd kicked both taps to about 0.63 V and the ring did not start. With the supplies added it ran, until the bias block's ripple filter moved to gate capacitors. Under uic their internal source and drain nodes start at zero, which .ic cannot reach, and the first step kicked the mirror gates, so the tail bias averaged 3.1 µA over the run at tt instead of 10 µA. The transient now starts from an operating point in which every settled node and the ring's kick are held by .ic, and the bias reads 10.0 µA from the first nanosecond. This is fixed.

The settle run first started from an operating point. With the bias block's gate-capacitor ladder that operating point failed gmin stepping at ss, and ngspice went on to source stepping. The settle run now starts from zero on a 1 ns supply ramp under uic, as the bias starts in the IP, and no operating point is needed.

Fixed: the ring bench takes its currents from the bias block and the DAC and starts its transient from the settled state held by .ic.
