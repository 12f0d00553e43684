v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -70 -20 -50 -20 {}
L 4 50 -20 70 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 -70 40 -50 40 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=vctrl dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=c1 dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=rstep0 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=rstep1 dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=rstep2 dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -45 -45 0 0 0.2 0.2 {}
T {@name} -45 32 0 0 0.2 0.2 {}
T {vctrl} -47 -26 0 0 0.15 0.15 {}
T {c1} 30 -26 0 0 0.15 0.15 {}
T {rstep0} -47 -6 0 0 0.15 0.15 {}
T {rstep1} -47 14 0 0 0.15 0.15 {}
T {rstep2} -47 34 0 0 0.15 0.15 {}
