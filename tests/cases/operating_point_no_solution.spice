* The same cell with 2 uA pulled into nbias through an element that carries at most 1 uA, so there is
* no DC solution: gmin and source stepping both fail (ngspice 45 then runs its transient op, which
* ends with nbias near 1 MV).
.subckt bias en nbias pbias vdd vss
ipull vdd nbias 2u
bcore nbias tail i = 1e-6 * tanh(v(nbias, tail))
rref tail vss 100k
ipush pbias vss 1u
bmirror vdd pbias i = 1e-6 * (v(vdd, pbias) / 0.25) ^ 3
.ends bias
vsupply vdd 0 0.7
xbias vdd nbias pbias vdd 0 bias
