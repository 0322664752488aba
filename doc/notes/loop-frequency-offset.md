# Ring slower in the closed-loop decks than in the preset sweep

In both closed-loop runs of the first two-run loop bench at typical the ring ran 3 to 4% slower than the
bench's own sweep had measured at the preset band and word. The fitted behavioural ring needed vprop about
70 mV above rest, and the run on transistors slipped 7 ring cycles in 10 reference cycles (14 at ss).

The cause was in the bench. Its tail-fit step wrote its deck from a shell loop `for word in 0 1` in the same
shell, so `word` was 1 afterwards, and both closed-loop runs were preset to DAC word 1 instead of the swept word
(370 at tt, 725 at ss). Band 5 at word 1 runs 6.6% below 5.0 GHz at tt.

The two-run form and its tail fit are gone. The loop bench now reads the band and word back from the code lines
at the gates 2 ns after the close, prints them, and fails when they differ from the preset.

Fixed: the two-run form is gone, and the loop bench fails when the code lines differ from the preset.
