* A bias-like cell whose two gate nodes are held only through elements that carry no current and no
* conductance at 0 V (i = k v^3), as a device is off at the start of the search. The first Newton
* step warns "singular matrix: check node nbias" and gmin stepping then finds nbias = 0.25 V,
* pbias = 0.45 V and 1 uA through Rref (0.1 V on xbias.tail).
.subckt bias en nbias pbias vdd vss
ipull vdd nbias 1u
bcore nbias tail i = 1e-6 * (v(nbias, tail) / 0.15) ^ 3
rref tail vss 100k
ipush pbias vss 1u
bmirror vdd pbias i = 1e-6 * (v(vdd, pbias) / 0.25) ^ 3
.ends bias
vsupply vdd 0 0.7
xbias vdd nbias pbias vdd 0 bias
