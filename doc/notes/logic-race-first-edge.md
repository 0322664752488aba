# Race bias from the divider's first edge

The race counts 8 feedback rising edges against 8 reference edges counted from the edge that releases div_rst. In a behavioural loop model whose divider gave its first rising edge half a division after release, the feedback won half a period early (1/16, about 6%), and a 3.74 GHz target kept band 2 instead of band 3. With the first edge one full division after release the same model kept band 3.

The logic cannot correct this, because it does not know the divider's latency. The divider must hold its output low while div_rst is high and give its first rising edge N ring cycles after div_rst falls. Any fixed latency beyond that biases the race by latency / (8 · Tfb).

Fixed: the divider gives its first rising edge N cycles after its reset falls (div-first-edge.md), and the behavioural divider of the loop decks does the same.
