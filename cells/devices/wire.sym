v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 'cwire'"
template="name=Cw1"}
V {}
S {}
E {}
L 4 0 -20 0 -5 {}
L 4 -6 -5 6 -5 {}
L 4 -6 0 6 0 {}
L 4 0 0 0 10 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=p dir=inout}
B 5 -2.5 7.5 2.5 12.5 {name=m dir=inout}
T {@name} 8 -15 0 0 0.15 0.15 {}
