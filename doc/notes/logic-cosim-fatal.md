# $fatal hangs ngspice in the Verilator co-simulation

The d_cosim shim of ngspice 45 (verilator_shim.cpp) creates the VerilatedContext in a unique_ptr inside Cosim_setup, so the context is freed as soon as setup returns while the model keeps using it. A $fatal in the wrapper then calls errorCountInc on the freed context, locks a mutex in freed memory and waits forever with no message in the log.

The wrapper no longer calls $fatal, $fopen or $finish under Verilator. It prints the message with $display and leaves through `std::_Exit(1)` in a `$c` statement after flushing stdout, so ngspice exits with status 1. Other simulators still take $fatal. Decks with a missing, an empty and an unterminated cosim.hex were run, and each stopped ngspice with status 1 and its message.

Fixed: under Verilator the wrapper flushes stdout and leaves through std::_Exit(1).
