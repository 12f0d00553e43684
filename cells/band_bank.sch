v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band bank, one per ring node} -300 -330 0 0 0.4 0.4 {}
T {binary-weighted bank} -260 -260 0 0 0.2 0.2 {}
T {11 fF unit: 31 units span about 3:1 with the
fixed part, which covers the corner spread} -260 -240 0 0 0.15 0.15 {}
T {12 fins a unit: the on-resistance must stay well
below the unit's reactance, or the lossy node stops the ring} -260 -200 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=b3}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=b4}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {devices/nfet.sym} -200 0 0 0 {name=Ns0 model=nmos_lvt nfin=4 nf=3}
C {lab_pin.sym} -220 0 0 0 {name=l1 sig_type=std_logic lab=b0}
C {lab_pin.sym} -180 -30 0 1 {name=l2 sig_type=std_logic lab=node}
C {lab_pin.sym} -180 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l4 sig_type=std_logic lab=c0}
C {devices/cap.sym} -180 100 0 0 {name=C0 value=11f}
C {lab_pin.sym} -180 70 0 1 {name=l5 sig_type=std_logic lab=c0}
C {lab_pin.sym} -180 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/wire.sym} -140 100 0 0 {name=Cw0}
C {lab_pin.sym} -140 80 0 1 {name=l7 sig_type=std_logic lab=c0}
C {lab_pin.sym} -140 110 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/nfet.sym} -80 0 0 0 {name=Ns1 model=nmos_lvt nfin=4 nf=6}
C {lab_pin.sym} -100 0 0 0 {name=l9 sig_type=std_logic lab=b1}
C {lab_pin.sym} -60 -30 0 1 {name=l10 sig_type=std_logic lab=node}
C {lab_pin.sym} -60 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 30 0 1 {name=l12 sig_type=std_logic lab=c1}
C {devices/cap.sym} -60 100 0 0 {name=C1 value=22f}
C {lab_pin.sym} -60 70 0 1 {name=l13 sig_type=std_logic lab=c1}
C {lab_pin.sym} -60 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/wire.sym} -20 100 0 0 {name=Cw1}
C {lab_pin.sym} -20 80 0 1 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 110 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 40 0 0 0 {name=Ns2 model=nmos_lvt nfin=4 nf=12}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=b2}
C {lab_pin.sym} 60 -30 0 1 {name=l18 sig_type=std_logic lab=node}
C {lab_pin.sym} 60 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 30 0 1 {name=l20 sig_type=std_logic lab=c2}
C {devices/cap.sym} 60 100 0 0 {name=C2 value=44f}
C {lab_pin.sym} 60 70 0 1 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 60 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/wire.sym} 100 100 0 0 {name=Cw2}
C {lab_pin.sym} 100 80 0 1 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 100 110 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 160 0 0 0 {name=Ns3 model=nmos_lvt nfin=4 nf=24}
C {lab_pin.sym} 140 0 0 0 {name=l25 sig_type=std_logic lab=b3}
C {lab_pin.sym} 180 -30 0 1 {name=l26 sig_type=std_logic lab=node}
C {lab_pin.sym} 180 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 30 0 1 {name=l28 sig_type=std_logic lab=c3}
C {devices/cap.sym} 180 100 0 0 {name=C3 value=88f}
C {lab_pin.sym} 180 70 0 1 {name=l29 sig_type=std_logic lab=c3}
C {lab_pin.sym} 180 130 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/wire.sym} 220 100 0 0 {name=Cw3}
C {lab_pin.sym} 220 80 0 1 {name=l31 sig_type=std_logic lab=c3}
C {lab_pin.sym} 220 110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 280 0 0 0 {name=Ns4 model=nmos_lvt nfin=4 nf=48}
C {lab_pin.sym} 260 0 0 0 {name=l33 sig_type=std_logic lab=b4}
C {lab_pin.sym} 300 -30 0 1 {name=l34 sig_type=std_logic lab=node}
C {lab_pin.sym} 300 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 30 0 1 {name=l36 sig_type=std_logic lab=c4}
C {devices/cap.sym} 300 100 0 0 {name=C4 value=176f}
C {lab_pin.sym} 300 70 0 1 {name=l37 sig_type=std_logic lab=c4}
C {lab_pin.sym} 300 130 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/wire.sym} 340 100 0 0 {name=Cw4}
C {lab_pin.sym} 340 80 0 1 {name=l39 sig_type=std_logic lab=c4}
C {lab_pin.sym} 340 110 0 1 {name=l40 sig_type=std_logic lab=vss}
T {fixed part} 440 -60 0 0 0.2 0.2 {}
T {sets the fast end of the range, so code 0
still holds 4.0 GHz at the slow corner} 440 -40 0 0 0.15 0.15 {}
C {devices/cap.sym} 460 100 0 0 {name=Cfix value=80f}
C {lab_pin.sym} 460 70 0 1 {name=l41 sig_type=std_logic lab=node}
C {lab_pin.sym} 460 130 0 1 {name=l42 sig_type=std_logic lab=vss}
