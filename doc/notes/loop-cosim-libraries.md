# Two co-simulation libraries in one ngspice run

The first behavioural divider was a Verilog counter built with `ngspice vlnggen`, beside the control logic
built the same way. The closed-loop deck then crashed with a segmentation fault right after the operating
point, while either library alone ran. Every library that vlnggen builds holds a top class of the same name
(`Vlng`), so two of them in one process collide. A counter compiled for Icarus (`simulation="ivlng"`) beside
the Verilator logic crashed the same way.

The behavioural divider is now an XSPICE `d_state` machine whose table the loop bench writes for its ratio
(half a division held low after reset, then N states a division), so the only co-simulated library in a run is
the control logic.

Fixed: the control logic is the only co-simulated library in a loop run.
