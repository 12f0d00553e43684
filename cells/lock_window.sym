v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 -10 60 -10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=up dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=dn dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=phase_ok dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -35 -28 0 0 0.2 0.2 {}
T {@name} -35 16 0 0 0.2 0.2 {}
T {up} -37 -16 0 0 0.15 0.15 {}
T {dn} -37 4 0 0 0.15 0.15 {}
T {phase_ok} 37 -16 0 1 0.15 0.15 {}
