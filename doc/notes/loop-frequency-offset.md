# Ring slower in the closed-loop decks than in the preset sweep

The loop bench takes its preset band and word from its own ring sweep, in which each point runs for 2.5 ns.
In both closed-loop runs at typical the ring then ran 3 to 4% slower than that sweep measured at the same band
and word: the fitted behavioural ring reached 5.0 GHz only with vprop about 70 mV above rest, and the run on
transistors alone, with the word held, slipped 7 ring cycles in 10 reference cycles (14 at ss). Because the
fitted ring and the transistor ring show the same offset, the tail current, not the oscillator, is suspected:
the closed-loop runs last tens of ns from their start, while each sweep point is read within 2.5 ns of a
start or a change. The cause is not found yet, and the lock rows stay open until it is.
