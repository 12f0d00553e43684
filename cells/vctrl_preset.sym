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
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 67.5 -22.5 72.5 -17.5 {name=vctrl dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=c1 dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=hold_low dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=hold_mid dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=hold_high dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -45 -45 0 0 0.2 0.2 {}
T {@name} -45 32 0 0 0.2 0.2 {}
T {hold_low} -47 -26 0 0 0.15 0.15 {}
T {hold_mid} -47 -6 0 0 0.15 0.15 {}
T {hold_high} -47 14 0 0 0.15 0.15 {}
T {vctrl} 20 -26 0 0 0.15 0.15 {}
T {c1} 30 14 0 0 0.15 0.15 {}
