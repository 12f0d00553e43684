v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ref dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=div dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=en dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=force_up dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=force_dn dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=up dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=upb dir=out}
B 5 57.5 7.5 62.5 12.5 {name=dn dir=out}
B 5 57.5 27.5 62.5 32.5 {name=dnb dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -35 -68 0 0 0.2 0.2 {}
T {@name} -35 56 0 0 0.2 0.2 {}
T {ref} -37 -36 0 0 0.15 0.15 {}
T {div} -37 -16 0 0 0.15 0.15 {}
T {en} -37 4 0 0 0.15 0.15 {}
T {force_up} -37 24 0 0 0.15 0.15 {}
T {force_dn} -37 44 0 0 0.15 0.15 {}
T {up} 37 -36 0 1 0.15 0.15 {}
T {upb} 37 -16 0 1 0.15 0.15 {}
T {dn} 37 4 0 1 0.15 0.15 {}
T {dnb} 37 24 0 1 0.15 0.15 {}
