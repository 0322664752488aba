# Tail filter left 34 mV high by the loop bench's settle

The first loop run on the filtered tail (diag-tt-1, tt) chose band 2 at word 312 for 5 GHz, where the runs
before the filter chose band 5 at word 437. Its band sweep read 6.06 GHz at band 4 and mid word, against 4.60
GHz in h-loop-tt-2, so the ring ran 26% fast.

The loop bench's settle deck (the bias with the blocks that take its currents, the ring replaced by its draw)
ended with the tail's filtered gate 34.27 mV above its diode and vmid 8.87 mV below its tap. The ring bench's
own settle at the same corner leaves the gate within 0.13 mV (h-tail-tt-6, and main-ring-tt-1 reads 0.366 V on
both). In the loop bench's settle the timer charged faster (0.684 V at 160 ns against 0.506 V on the ring
bench), so the bypass opened while the bias still overshot, and the gate kept the overshoot. With a filter of
14 µs no bench settle can wait that out, and the state saved for the later decks carried the error into the
preset sweep and the closed loop.

Fix. The loop and model benches save the tail's state with the bias's, and set the filtered gate to its diode
and vmid to its tap before the later decks (benches/loop/settled.awk), which is where the filters settle. The
bench prints both offsets as it sets them. The gate's leakage drop across rgate, 0.23 mV at tt on the tail
noise bench, is left out, about 0.3% of the base current.

The start-up itself is not mended: a bypass released on a timer leaves the filter off by the bias's state at
that moment, up to 34 mV in this settle, and the chip would carry that for tens of µs after reset (pending
tail-startup).

Status: the benches are fixed; the start-up is open (tail-startup).
