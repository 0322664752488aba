# Ring bench on an ideal bias

The ring bench fed the tail 10 µA times cap_scale and an ideal DAC current, so the range rows, the two crossing rows among them, did not carry the bias block's temperature drift or its spread.

The bench now takes its currents from the bias block, clocked by a 250 MHz reference that is periodic from t = 0, and from the DAC, whose code lines are driven through kit inverters as in the IP. The bias, DAC and tail are settled for 120 ns with a 100 Ω resistor in place of the ring, and the ring's transient starts from that state under uic. The bias currents, vrest, vlow, the applied vprop, and the word and band read back from the code and band lines are printed with the figures, and a point whose word or band differs from the intended one stops the bench.

Under uic the supply nodes must be given their initial values along with the settled nodes. Without them the capacitors from vrest and vlow to vdd kicked both taps to about 0.63 V, and the ring did not start. This is fixed.
