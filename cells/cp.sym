v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -120 80 -120 {}
L 4 60 -100 80 -100 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=up dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=upb dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=dn dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=dnb dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=icp0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=icp1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=icp2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=icp3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=icp4 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=icp5 dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=out dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=dummy dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=nbias dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=pbias dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -40 -138 0 0 0.2 0.2 {}
T {@name} -40 124 0 0 0.2 0.2 {}
T {up} -57 -126 0 0 0.15 0.15 {}
T {upb} -57 -106 0 0 0.15 0.15 {}
T {dn} -57 -86 0 0 0.15 0.15 {}
T {dnb} -57 -66 0 0 0.15 0.15 {}
T {icp0} -57 -46 0 0 0.15 0.15 {}
T {icp1} -57 -26 0 0 0.15 0.15 {}
T {icp2} -57 -6 0 0 0.15 0.15 {}
T {icp3} -57 14 0 0 0.15 0.15 {}
T {icp4} -57 34 0 0 0.15 0.15 {}
T {icp5} -57 54 0 0 0.15 0.15 {}
T {out} 57 -126 0 1 0.15 0.15 {}
T {dummy} 57 -106 0 1 0.15 0.15 {}
T {nbias} -57 74 0 0 0.15 0.15 {}
T {pbias} -57 94 0 0 0.15 0.15 {}
