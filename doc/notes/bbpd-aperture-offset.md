# Bang-bang detector decided 34 ps early

The first cut fed ref straight to the StrongARM input pair. The bench found the decision flipping when fb rose 34 ps before ref at the pins (offset_ps = -34.0 at tt), so the ±20 ps points read late on both sides and wrong_signs was 1. The StrongARM resolves the input some tens of picoseconds after the fb edge, and by then ref has already crossed vdd/2.

A chain of four long-channel inverters now delays ref inside the bbpd by about the same amount, so the decision flips near zero phase. The chain is made of gates so that its delay moves with the corner as the StrongARM delay does.

The delay does not yet follow the corner closely enough. With the chain in place the offset is +5.0 ps at tt, +22.6 ps at ss and 0.0 ps at ff, so the +20 ps point reads early at ss. The long-channel chain slows more at ss than the StrongARM does. Shorter-channel stages with about 5 ps less delay at tt are the next thing to try.
