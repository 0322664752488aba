# Ring too slow at ss for the bench window

At ss (0.665 V, 125 °C) the ring runs at about 0.72 of its tt frequency at the top of every band (band 0 top 2.55 GHz, band 5 top 4.09 GHz), and the word-0 points are slower still. The bench sizes each transient for eight cycles at the tt band plan, so every bottom point and the band 6 and 7 tops found fewer than nine rising edges and the run failed. The tail has too little headroom at ss, because vring must rise to keep the current through the slower devices while vdd falls. The bench window must be sized for the slowest corner, and the ring devices or the tail must be widened until ss reaches at least 0.93 of tt.
