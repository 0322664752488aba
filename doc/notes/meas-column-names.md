# Hierarchical column names in iliq-meas

The first cut of the column lookup matched `p0` to `v(p0)` but not to `v(xdut.p0)`, which is how ngspice names a node inside an instance, so the lock test stopped on an unknown column. The lookup now also matches the last part of a dotted name when exactly one column ends that way, and it reports an ambiguous name as an error instead of picking one.

Fixed: the lookup takes a dotted name's last part when exactly one column ends that way, and refuses an ambiguous one.
