# Servo start in the lock testbench

The first lock run started from a DC point with both PFD states set, so the pump began in its both-on state with the dummy node 80 mV above vprop. The servo slewed and rang for about 50 ns, and the cycles measured in that time carried up to 0.4 fC of extra charge.

The testbench now starts both flops idle with .ic on the PFD's state nodes, because with a nodeset the operating point still settled in the both-on state. The servo tail was doubled to 10 µA and its zero moved to 20 kΩ with 0.5 pF, so that it settles in a few cycles after a disturbance.

Fixed: the servo tail is 10 µA with its zero at 20 kΩ and 0.5 pF, and the lock deck starts the PFD idle.
