# dither_top no longer reaches the top code

The logic bench case dither_top locks N = 20 at word 950 of band 7 in normal mode, steps the reference 3% faster and expects the word to sit at 1023, within 16 codes of it, until cal_fail. It was written when a loss of lock in normal mode started the gears again from the current word and band, so the word climbed to the top code and stayed there until the band rules raised cal_fail.

A loss of lock in normal mode now calibrates again from the race (design review R36), and a word within the edge margin is itself a loss. In run h-logic-1 lock fell with lol raised 909 ns after the step, with the word at 951, before it reached the margin. The race kept band 7, whose bottom is still below the channel. In the new close the channel lies about 2% above band 7's top, and the proportional path held the loop at word 0 with a static phase error of 1.68 ns, outside the range where the BBPD reads the sign right. The zero-run rule moved the band down, the word then climbed to the top of band 6, and the second move raised cal_fail 1.05 µs after the loss. The case ends in cal_fail as it should, since no band reaches the channel, but no sample in band 7 reaches word 1023, so it fails on "word not pinned at 1023".

The property the case was written for, a pinned word that never wraps through the dither, is now covered by dither_top_override, which makes the same step in band-override from word 1000 and passes with 1,292 samples at 1023 and the word at most 1 code away. The case dither_top stays in the bench as a listed miss, and the logic_bench row counts it, until its pass condition is restated for the rules of design review R36.

Open: pending key logic-dither-top.
