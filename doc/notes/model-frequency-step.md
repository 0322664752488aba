# No reacquisition after a 2% reference step in normal mode

With the budget tables at N = 18, a reference frequency step of +2% 3 µs after reset (`iliq-loop --ratio 2 --time 8e-6 --frequency-step 0.02 --frequency-step-time 3e-6`) left the loop with lol set and lock low at 8 µs. The proportional path held the step with about 700 ps of phase lag, and the word climbed from 535 to 574 in 5 µs, about one code every 130 ns. That is the fine gear, so the loop was not closed again in the coarse gear after the loss of lock, as the architecture requires in normal mode. The step needs about 100 codes, which the fine gear would take some 13 µs to cross.

The model applies the step as the architecture's reference does, from the given time on, with every earlier edge unchanged. Not fixed here, since the cause is in the logic's handling of lol in normal mode.
