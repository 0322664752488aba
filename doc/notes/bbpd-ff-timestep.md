# Timestep stall at ff around the reference input

At ff every closed-loop deck stopped on "timestep too small" between 29.7 and 32 ns, as the divider first counts, and ngspice has named ref_in and nodes inside the refbuf among the places it stops. The cause is not in the bbpd or the refbuf, and it was not found.

## Small deck

The deck holds the refbuf and bbpd, the divider (div and tspc23) with a 5 GHz clock through one obuf, the ratio and reset lines through kit inverters behind 1 kΩ, and kit inverters on ref, fb and late. The reference has 100 Ω and 20 fF at the pin as in the loop deck. It runs at ff with the loop deck's options (trap, klu=0, xtrtol=7, itl4=50), from uic, with the step at most 4 ps, and the divider leaves reset at 5.08 ns. It stops at 6.36 ns and names xrefbuf.mid, which reproduces the loop's stop.

| Change to the small deck | Result |
|---|---|
| none | stops at 6.36 ns, names xrefbuf.mid |
| gear instead of trap | stops at 6.36 ns |
| step at most 3 ps | runs to 30 ns, the end of that deck |
| step at most 2 ps | runs to 60 ns, the end of that deck |
| step at most 1 ps | runs to 15 ns, the end of that deck |
| refbuf, bbpd and reference removed | stops at 6.36 ns, names xob45.n1 |
| bbpd removed | stops at 6.36 ns, names xob45.n1 |
| obuf removed, divider clocked by the source | stops at 8.93 ns, names ref_in |
| as above, reference lines moved to the end of the netlist | stops at 8.93 ns, names ratio_n2 |
| as above, no kit inverters on ref, fb and late | runs to 30 ns |
| divider clocked by the source, ratio and reset from ideal sources | stops at 8.93 ns |
| as above, kit inverter on late only | runs to 30 ns |
| as above, kit inverter on ref only | stops at 13.03 ns |
| as above, kit inverter on fb only | stops at 8.93 ns |
| kit inverters replaced by their plain 3-fin devices, without the extracted network | stops |
| tt model card at -40 °C | runs to 15 ns |
| ff model card at 25 °C | stops at 9.03 ns |
| ff model card without gate tunnelling, or without GIDL | stops |

## Findings

The node that ngspice names is the first node, in netlist order, whose Newton iteration has not converged. Moving the reference lines to the end of the same netlist changed the name from ref_in to ratio_n2 and left the time of the stop unchanged, so ref_in and xrefbuf.mid are only where the message points. The divider with its obuf and kit inverters stops in the same way with no refbuf and no bbpd in the deck.

The stop needs the ff model card, the divider counting and a kit inverter on ref or fb. Neither half stops on its own: the refbuf and bbpd with an ideal fb and the ref inverter run 30 ns, and the divider with an ideal clock and the fb inverter runs 30 ns. The bbpd's own output and its kit inverter on late never caused a stop. At each stop the step is cut down to ngspice's least step of 5e-24 s without converging, under trap and gear alike, so a smaller step cannot cure it once it starts.

A step of at most 2 or 3 ps carries the small deck. The closed-loop decks at ff need that cap (or a fix of the Newton failure in the divider's decks), which lies outside this block.

Fixed: the loop bench caps the step at 3 ps, as the divider bench does, which carries the closed-loop decks at ff, though the Newton failure itself was not explained.
