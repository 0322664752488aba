# PFD reset width across corners

The reset pulse, read as the width of up at zero phase error in the pump testbench, was 56 ps at tt, 79 ps at ss and 41 ps at ff against the 30 to 50 ps of the plan. The two delay inverters in the reset loop were rvt at minimum size and the rest of the PFD was rvt. With rvt the width spreads 1.9 times from ff to ss, while the window allows only 1.67, so no resizing of the old loop could meet it.

The PFD is now lvt, and the devices of the reset loop (the nand pull-downs, the arm clears, the delay inverters, the state pull-ups and the state inverters' pull-downs) are slvt. In a deck of the PFD alone, with the pump as its load and ideal edges through the reference buffers, this brought the spread to about 1.6 and gave 37.8 ps at tt, 49.2 ps at ss and 30.6 ps at ff. Four slvt inverters set the delay, the first with a 32 nm channel to place the width in the middle of the window. A loop entirely of slvt had a smaller spread, but its operating point did not converge at ff.

The pump testbench reads the reset width as the shorter of the up and dn pulses at zero error, because the bias block's clock input loads ref and not fb.

| Corner | Before (ps) | After (ps) |
|---|---|---|
| tt | 56.4 | 45.7 |
| ss | 78.9 | 60.8 |
| ff | 41.5 | 36.0 |

This is not fixed yet. In the pump testbench the width is about 8 ps longer at tt than in the deck of the PFD alone, and the width at ss is still 11 ps over the window. The cause of the difference was not found. The two decks differ in the damped trap rule (`xmu=0.45`) and in the bias block on ref.

Open, listed in signoff/pending as pfd-reset-width.
