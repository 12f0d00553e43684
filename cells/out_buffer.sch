v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -400 -380 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=in}
C {opin.sym} -500 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vss}
T {AC coupling and self-bias} -360 -300 0 0 0.2 0.2 {}
C {devices/cap.sym} -300 -200 0 0 {name=Cc value=10f}
C {lab_pin.sym} -300 -230 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 -170 0 0 {name=l2 sig_type=std_logic lab=bias}
T {17 times the bias node, so the tap
sees about 0.6 fF} -280 -260 0 0 0.15 0.15 {}
C {devices/res.sym} -300 -40 0 0 {name=Rf value=50k}
C {lab_pin.sym} -300 -70 0 0 {name=l3 sig_type=std_logic lab=first}
C {lab_pin.sym} -300 -10 0 0 {name=l4 sig_type=std_logic lab=bias}
T {0.53 ns with Cc: corner near 300 MHz, and the
duty settles within 1 ns of a cold start} -280 -100 0 0 0.15 0.15 {}
T {self-biased inverter} 60 -300 0 0 0.2 0.2 {}
C {devices/pfet.sym} 100 -150 0 0 {name=Np1 model=pmos_lvt nfin=2 nf=2}
C {lab_pin.sym} 80 -150 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -150 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -120 0 1 {name=l8 sig_type=std_logic lab=first}
T {small: the tap load stays under 1 fF} 140 -170 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 50 0 0 {name=Nn1 model=nmos_lvt nfin=2 nf=2}
C {lab_pin.sym} 80 50 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 20 0 1 {name=l10 sig_type=std_logic lab=first}
C {lab_pin.sym} 120 50 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {equal to the pull-up: trip point near vdd/2} 140 30 0 0 0.15 0.15 {}
T {driver chain} 380 -300 0 0 0.2 0.2 {}
C {devices/pfet.sym} 420 -150 0 0 {name=Np2 model=pmos_lvt nfin=3 nf=3}
C {lab_pin.sym} 400 -150 0 0 {name=l13 sig_type=std_logic lab=first}
C {lab_pin.sym} 440 -180 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -150 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -120 0 1 {name=l16 sig_type=std_logic lab=second}
T {about twice the first inverter} 460 -170 0 0 0.15 0.15 {}
C {devices/nfet.sym} 420 50 0 0 {name=Nn2 model=nmos_lvt nfin=3 nf=3}
C {lab_pin.sym} 400 50 0 0 {name=l17 sig_type=std_logic lab=first}
C {lab_pin.sym} 440 20 0 1 {name=l18 sig_type=std_logic lab=second}
C {lab_pin.sym} 440 50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as the pull-up} 460 30 0 0 0.15 0.15 {}
C {devices/pfet.sym} 740 -150 0 0 {name=Np3 model=pmos_lvt nfin=4 nf=6}
C {lab_pin.sym} 720 -150 0 0 {name=l21 sig_type=std_logic lab=second}
C {lab_pin.sym} 760 -180 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -150 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -120 0 1 {name=l24 sig_type=std_logic lab=third}
T {about 2.7 times stage 2} 780 -170 0 0 0.15 0.15 {}
C {devices/nfet.sym} 740 50 0 0 {name=Nn3 model=nmos_lvt nfin=4 nf=6}
C {lab_pin.sym} 720 50 0 0 {name=l25 sig_type=std_logic lab=second}
C {lab_pin.sym} 760 20 0 1 {name=l26 sig_type=std_logic lab=third}
C {lab_pin.sym} 760 50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as the pull-up} 780 30 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 -150 0 0 {name=Np4 model=pmos_lvt nfin=4 nf=17}
C {lab_pin.sym} 1040 -150 0 0 {name=l29 sig_type=std_logic lab=third}
C {lab_pin.sym} 1080 -180 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -150 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -120 0 1 {name=l32 sig_type=std_logic lab=out}
T {17/14 of the pull-down: equal edges into 50 fF} 1100 -170 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 50 0 0 {name=Nn4 model=nmos_lvt nfin=4 nf=14}
C {lab_pin.sym} 1040 50 0 0 {name=l33 sig_type=std_logic lab=third}
C {lab_pin.sym} 1080 20 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 80 0 1 {name=l36 sig_type=std_logic lab=vss}
T {12.5 ps edges (20 to 80%) into 50 fF at tt} 1100 30 0 0 0.15 0.15 {}
T {wire loads} 100 160 0 0 0.2 0.2 {}
C {devices/wire.sym} 100 240 0 0 {name=Cw1}
C {lab_pin.sym} 100 220 0 1 {name=l37 sig_type=std_logic lab=bias}
C {lab_pin.sym} 100 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/wire.sym} 260 240 0 0 {name=Cw2}
C {lab_pin.sym} 260 220 0 1 {name=l39 sig_type=std_logic lab=first}
C {lab_pin.sym} 260 250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/wire.sym} 420 240 0 0 {name=Cw3}
C {lab_pin.sym} 420 220 0 1 {name=l41 sig_type=std_logic lab=second}
C {lab_pin.sym} 420 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/wire.sym} 580 240 0 0 {name=Cw4}
C {lab_pin.sym} 580 220 0 1 {name=l43 sig_type=std_logic lab=third}
C {lab_pin.sym} 580 250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/wire.sym} 740 240 0 0 {name=Cw5}
C {lab_pin.sym} 740 220 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 250 0 1 {name=l46 sig_type=std_logic lab=vss}
