# Closed-loop ring slow against the preset

With the placement mended and the tail's gate set settled, the loop bench at tt (diag-tt-2, preset band 5,
word 211) placed the second close's first comparison at -29.98 ps. The proportional path pulled the error
to -13.4 ps by the fourth comparison, and then it ran back out: -13.8, -15.8, -17.7, -19.7, -21.3, -22.7,
-23.8 and -25.2 ps, about 1.3 ps a cycle. A steady 20 ps holds some 360 ppm through the proportional path, so
the ring runs about 700 ppm slower in the closed loop than the preset deck measured it at the same word. loop4-tt
showed the same 0.07% before, and diag8-held and diag8-run ruled out the divider and the bias's drift.

vprop, vrest, vlow, park, vring and the DAC's output follow the same course within 0.1 mV from the preset to the
release in both closes (closes.txt of diag-tt-2), so the offset starts at the close. What differs there is the
word: the preset deck holds a static code, while the closed loop starts the dither with the fraction at one
half, so the code lines toggle every reference cycle. The idac bench's dithered carry reads the mean current of
a toggled pair about 1.8 LSB below the mean of the two held codes at tt (h-dac-tt-3), some 360 ppm of the ring's
frequency, which accounts for about half of the offset. The rest is not found.

The fine step removes 700 ppm (about 3.5 codes) at 1/32 code a cycle, over some 110 cycles of one sign, so a
close from a stored word returns to the coarse gear after 48 and no hold comes within 40 comparisons. The
model's DAC table is static, so it sees none of this and model_agreement cannot be met until the DAC's dithered
mean is mended or measured into the table.

The CI run of 502b16a showed the same at every corner before its loop benches stopped at their time-out: tt
ran out to -31.1 ps by comparison 23, ss to -48.3 ps by comparison 25, and ff held near -5 ps from comparison
13 and then drifted to -9.6 ps by comparison 21.

Status: open (iliq:spec:lock_transistors, iliq:spec:idac_dither_mean_error).
