# PFD reset width across corners

The reset pulse, read as the width of up at zero phase error in the pump testbench, was 56 ps at tt, 79 ps at ss and 41 ps at ff against the 30 to 50 ps of the plan. The two delay inverters in the reset loop were rvt at minimum size and the rest of the PFD was rvt. With rvt the width spreads 1.9 times from ff to ss, while the window allows only 1.67, so no resizing of the old loop could meet it.

The PFD is now lvt, and the devices of the reset loop (the nand pull-downs, the arm clears, the inverters, the state pull-ups and the state inverters' pull-downs) are slvt. That brings the spread to about 1.6. Four slvt inverters set the delay, the first with a 32 nm channel to place the width in the middle of the window. In a PFD-only deck with the pump as its load this gave 37.8 ps at tt, 49.2 ps at ss and 30.6 ps at ff.

| Corner | Before (ps) | After (ps) |
|---|---|---|
| tt | 56.4 | see below |
| ss | 78.9 | see below |
| ff | 41.5 | see below |

The margins are under 1 ps at both ends. A design with the loop all slvt had a smaller spread but its operating point failed to converge at ff.
