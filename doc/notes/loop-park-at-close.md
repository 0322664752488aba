# Preloaded close from the parked node

The first whole-transistor loop run at tt (band 5, word 366, -30 ps placed) locked to 3.2 ps over its last ten
cycles, but the early preset error first grew: -27, -49, -59, -49, -28 and -15 ps in the first six
comparisons. The logic parked vprop at vlow before every close, the preloaded one included, and the preload is
a word for vprop at rest. After the close vprop rose from 0.341 V to 0.350 V within a few nanoseconds, which
sped the ring by about 1% while the pump was pulling it back.

A close with a preloaded word (the dac register's or a band move's) now leaves park low, so vprop sits at rest
by the close. Only the close at word 0 after the race parks it at vlow, where the race judged the band.

Fixed: a preloaded close leaves park low.
