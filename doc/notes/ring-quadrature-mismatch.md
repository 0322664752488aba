# ring: quadrature under mismatch

The quadrature error of the four outputs is set by threshold mismatch in the ring, the tail and the eight buffers. ASAP7 carries no mismatch models, so the ring_mismatch bench draws a delvtrand for every device of those blocks from fixed seeds, with σ = 25 mV/√fins, and reads the quadrature of each seed with iliq-meas.

## Bench

The bias block settles for 130 ns at the corner, as on the ring bench, and its tail and DAC currents and vrest are then held in every ring run. The DAC is nominal. The band and word are found on the undrawn ring: band 4 at word 512 gives a first frequency, the band that a 10% step a band implies is read at words 0 and 1023, and the band moves by one while 5.0 GHz lies outside those two. The word is interpolated between them. Each seed then runs at that band and word from the operating point for 3.2 ns at a 2 ps step, and its quadrature is read over the last 2 ns on ck0, ck90, ck180 and ck270, each into 10 fF. Every device draws its own value, including each band capacitor's two switches, whose fin count is an expression of the capacitance and whose draw therefore reaches the copy as an instance parameter.

The operating point needed three measures. The band capacitors switched out of the ring float at DC, so their plates are held at zero, as otherwise every gmin method fails at tt. Each seed holds all eight ring nodes where the nominal ring started, which opens the ring's loop for the operating point, and lets them go at the first step. A run that still fails, or whose outputs leave the supply by more than 0.2 V, is repeated with source stepping alone and counted in source_stepping_reruns. At ss gmin stepping once ended on a buffer node near 1e17 V without an error, which the second check catches.

## Result

| Corner | Run | Band, word | Nominal (GHz) | Worst seed | quadrature_deg | Processor time (s) |
|---|---|---|---|---|---|---|
| tt | h19-ring-mm-tt-10 | 5, 318 | 5.012 | 3 | 3.09 | 232 |
| ss | h19-ring-mm-ss-10 | 7, 719 | 5.018 | 3 | 3.42 | 208 |
| ff | h19-ring-mm-ff-10 | 3, 635 | 5.011 | 11 | 3.54 | 220 |

The undrawn ring reads 0.001°. Before the 4 fF on the buffer's first-stage output the same bench gave 2.85°, 3.26° and 3.33° (runs h19-ring-mm-tt-9, -ss-9, -ff-9). The row holds at every corner. At ss two of the seeds were run again with source stepping. On the earlier buffer of 28 and 56 fins ff gave 4.28° (run h19-ring-mm-ff-7), and the same draws at ff with only the buffers drawn gave 3.59° and with only the ring's own devices 3.28° on seed 11, so the ring alone takes most of the margin on that seed.

At the fixed band and word the frequency moves from seed to seed, 4.27 to 5.69 GHz at tt (8.3% σ), 4.70 to 5.29 GHz at ss (3.4%) and 3.99 to 6.00 GHz at ff (11.8%). At tt it follows the threshold difference between the tail's 6-fin base diode (nmn1) and its 220-fin mirror (nmn2), by about 0.65% a mV, and that pair has σ near 10 mV. The quadrature is read at each seed's own frequency, so a seed that runs fast reads a little high in degrees. The range rows run on the nominal ring only, and their margin at ss is 0.7 to 3%, far less than this spread.

Status: closed for quadrature_error; the tail's frequency spread is open
