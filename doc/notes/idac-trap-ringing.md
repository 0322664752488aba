# idac: trapezoidal ringing on the output current

The first runs failed the settling check at tt and ff although the mean currents were right. The current in the ammeter on idac alternated by about 0.45 µA from one time point to the next, which is the point-to-point ringing of the trapezoidal rule and not a circuit response.

The idac and bias benches now set `xmu=0.45`, which damps the ringing while keeping trapezoidal integration. With it the 511 to 512 step settles within half an LSB in about 0.6 ns at tt.

Fixed: the idac and bias benches run trap with xmu=0.45.
