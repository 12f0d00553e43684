v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-order loop filter with a resistor trim} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -500 -480 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -500 -460 0 0 {name=p2 lab=c1}
C {ipin.sym} -500 -440 0 0 {name=p3 lab=rstep0}
C {ipin.sym} -500 -420 0 0 {name=p4 lab=rstep1}
C {ipin.sym} -500 -400 0 0 {name=p5 lab=rstep2}
C {iopin.sym} -500 -380 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=vss}
T {zero resistor, trimmed} -300 -480 0 0 0.2 0.2 {}
T {R = 2.2k x 14 / (14 - step), step = rstep[2:0];
4.4k always in and three branches of
1/14, 1/7 and 2/7 of the step-0 conductance,
each on while its bit is 0, so step 0
is the 2.2k filter that sets the
bandwidth over corners and crossings} -300 -460 0 0 0.15 0.15 {}
C {devices/res.sym} -300 -300 0 0 {name=Rmain value=4.4k}
C {lab_pin.sym} -300 -330 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -300 -270 0 1 {name=l2 sig_type=std_logic lab=c1}
T {always in: the step-7 resistor} -270 -310 0 0 0.15 0.15 {}
C {devices/res.sym} -100 -300 0 0 {name=Rb0 value=30.8k}
C {lab_pin.sym} -100 -330 0 1 {name=l3 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -100 -270 0 1 {name=l4 sig_type=std_logic lab=b0}
T {bit 0 branch} -70 -310 0 0 0.15 0.15 {}
C {devices/res.sym} 100 -300 0 0 {name=Rb1 value=15.4k}
C {lab_pin.sym} 100 -330 0 1 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 -270 0 1 {name=l6 sig_type=std_logic lab=b1}
T {bit 1 branch} 130 -310 0 0 0.15 0.15 {}
C {devices/res.sym} 300 -300 0 0 {name=Rb2 value=7.7k}
C {lab_pin.sym} 300 -330 0 1 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 -270 0 1 {name=l8 sig_type=std_logic lab=b2}
T {bit 2 branch} 330 -310 0 0 0.15 0.15 {}
T {integrating capacitor} 60 -180 0 0 0.2 0.2 {}
T {zero at 1.0 MHz, under a third
of the unity-gain frequency} 60 -160 0 0 0.15 0.15 {}
C {devices/cap.sym} 0 -150 0 0 {name=C1 value=70p}
C {lab_pin.sym} 0 -180 0 1 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
T {ripple capacitor} -260 -180 0 0 0.2 0.2 {}
T {C1/23: pole at 25 MHz, seven times
unity gain, for phase margin at ss} -260 -160 0 0 0.15 0.15 {}
C {devices/cap.sym} -150 -150 0 0 {name=C2 value=3p}
C {lab_pin.sym} -150 -180 0 1 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -150 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {branch switches} -400 -100 0 0 0.2 0.2 {}
T {transmission gates at the c1 end. A unit is one n and one p device, repeated
with the branch conductance (1, 2 and 4 units), so that every branch carries the
same share of switch resistance: 125 ohm a unit at tt, 185 ohm at ss 125 C, 0.75%
of the bit-0 branch at rscale 0.8, which keeps R within 0.38% of 14/(14 - step).
Each unit puts 4 fF on its branch node, behind the branch resistor: 29 fF in all,
1% of C2, with every branch off, and nothing at step 0} -400 -80 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 80 0 0 {name=Nb0_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} -420 80 0 0 {name=l13 sig_type=std_logic lab=rstep0_n}
C {lab_pin.sym} -380 50 0 1 {name=l14 sig_type=std_logic lab=b0}
C {lab_pin.sym} -380 110 0 1 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} -380 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/pfet.sym} -330 80 0 0 {name=Nb0_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} -350 80 0 0 {name=l17 sig_type=std_logic lab=rstep0}
C {lab_pin.sym} -310 110 0 1 {name=l18 sig_type=std_logic lab=c1}
C {lab_pin.sym} -310 50 0 1 {name=l19 sig_type=std_logic lab=b0}
C {lab_pin.sym} -310 80 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {bit 0 switch} -420 130 0 0 0.15 0.15 {}
C {devices/nfet.sym} -240 80 0 0 {name=Nb1a_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} -260 80 0 0 {name=l21 sig_type=std_logic lab=rstep1_n}
C {lab_pin.sym} -220 50 0 1 {name=l22 sig_type=std_logic lab=b1}
C {lab_pin.sym} -220 110 0 1 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} -220 80 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/pfet.sym} -170 80 0 0 {name=Nb1a_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} -190 80 0 0 {name=l25 sig_type=std_logic lab=rstep1}
C {lab_pin.sym} -150 110 0 1 {name=l26 sig_type=std_logic lab=c1}
C {lab_pin.sym} -150 50 0 1 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} -150 80 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {bit 1 switch, unit 1 of 2} -260 130 0 0 0.15 0.15 {}
C {devices/nfet.sym} -80 80 0 0 {name=Nb1b_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} -100 80 0 0 {name=l29 sig_type=std_logic lab=rstep1_n}
C {lab_pin.sym} -60 50 0 1 {name=l30 sig_type=std_logic lab=b1}
C {lab_pin.sym} -60 110 0 1 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} -60 80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/pfet.sym} -10 80 0 0 {name=Nb1b_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} -30 80 0 0 {name=l33 sig_type=std_logic lab=rstep1}
C {lab_pin.sym} 10 110 0 1 {name=l34 sig_type=std_logic lab=c1}
C {lab_pin.sym} 10 50 0 1 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 10 80 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as Nb1a, unit 2 of 2} -100 130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 80 80 0 0 {name=Nb2a_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} 60 80 0 0 {name=l37 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 100 50 0 1 {name=l38 sig_type=std_logic lab=b2}
C {lab_pin.sym} 100 110 0 1 {name=l39 sig_type=std_logic lab=c1}
C {lab_pin.sym} 100 80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 80 0 0 {name=Nb2a_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} 130 80 0 0 {name=l41 sig_type=std_logic lab=rstep2}
C {lab_pin.sym} 170 110 0 1 {name=l42 sig_type=std_logic lab=c1}
C {lab_pin.sym} 170 50 0 1 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 170 80 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {bit 2 switch, unit 1 of 4} 60 130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 240 80 0 0 {name=Nb2b_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} 220 80 0 0 {name=l45 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 260 50 0 1 {name=l46 sig_type=std_logic lab=b2}
C {lab_pin.sym} 260 110 0 1 {name=l47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 260 80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 310 80 0 0 {name=Nb2b_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} 290 80 0 0 {name=l49 sig_type=std_logic lab=rstep2}
C {lab_pin.sym} 330 110 0 1 {name=l50 sig_type=std_logic lab=c1}
C {lab_pin.sym} 330 50 0 1 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 330 80 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as Nb2a, unit 2 of 4} 220 130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 400 80 0 0 {name=Nb2c_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} 380 80 0 0 {name=l53 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 420 50 0 1 {name=l54 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 110 0 1 {name=l55 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 80 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 470 80 0 0 {name=Nb2c_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} 450 80 0 0 {name=l57 sig_type=std_logic lab=rstep2}
C {lab_pin.sym} 490 110 0 1 {name=l58 sig_type=std_logic lab=c1}
C {lab_pin.sym} 490 50 0 1 {name=l59 sig_type=std_logic lab=b2}
C {lab_pin.sym} 490 80 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as Nb2a, unit 3 of 4} 380 130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 80 0 0 {name=Nb2d_n model=nmos_slvt nfin=4 nf=10}
C {lab_pin.sym} 540 80 0 0 {name=l61 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 580 50 0 1 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 580 110 0 1 {name=l63 sig_type=std_logic lab=c1}
C {lab_pin.sym} 580 80 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 630 80 0 0 {name=Nb2d_p model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} 610 80 0 0 {name=l65 sig_type=std_logic lab=rstep2}
C {lab_pin.sym} 650 110 0 1 {name=l66 sig_type=std_logic lab=c1}
C {lab_pin.sym} 650 50 0 1 {name=l67 sig_type=std_logic lab=b2}
C {lab_pin.sym} 650 80 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as Nb2a, unit 4 of 4} 540 130 0 0 0.15 0.15 {}
T {n side, slvt 4 fins x 10: conducts the low end of the window. Its width is set by
leakage: off, its gate tunnels 0.11 nA a unit from c1 at vdd - 0.2 V (ff), 0.77 nA
for the seven units against the 1 nA budget, and 0.50 nA at 125 C} -400 160 0 0 0.15 0.15 {}
T {p side, lvt 4 fins x 18: conducts the high end, where the n side is weak.
lvt, since an off slvt p side conducted 0.4% of R at 125 C at step 7 with
vdd - 0.2 V on its source, which a wider gate would have raised} 160 160 0 0 0.15 0.15 {}
T {bit inverters} -400 270 0 0 0.2 0.2 {}
T {drive the n-side gates, so a branch conducts while its bit is 0.
The bits are static after the trim loads, so the smallest rvt inverter
serves: its slow edge into 160 fins of n gates is no concern, rvt leaks
least from vdd, and that leakage never reaches the filter} -400 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -400 370 0 0 {name=Ninv0_p model=pmos_rvt nfin=2 nf=1}
C {lab_pin.sym} -420 370 0 0 {name=l69 sig_type=std_logic lab=rstep0}
C {lab_pin.sym} -380 400 0 1 {name=l70 sig_type=std_logic lab=rstep0_n}
C {lab_pin.sym} -380 340 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 370 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} -400 450 0 0 {name=Ninv0_n model=nmos_rvt nfin=2 nf=1}
C {lab_pin.sym} -420 450 0 0 {name=l73 sig_type=std_logic lab=rstep0}
C {lab_pin.sym} -380 420 0 1 {name=l74 sig_type=std_logic lab=rstep0_n}
C {lab_pin.sym} -380 480 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 450 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/pfet.sym} -180 370 0 0 {name=Ninv1_p model=pmos_rvt nfin=2 nf=1}
C {lab_pin.sym} -200 370 0 0 {name=l77 sig_type=std_logic lab=rstep1}
C {lab_pin.sym} -160 400 0 1 {name=l78 sig_type=std_logic lab=rstep1_n}
C {lab_pin.sym} -160 340 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 370 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} -180 450 0 0 {name=Ninv1_n model=nmos_rvt nfin=2 nf=1}
C {lab_pin.sym} -200 450 0 0 {name=l81 sig_type=std_logic lab=rstep1}
C {lab_pin.sym} -160 420 0 1 {name=l82 sig_type=std_logic lab=rstep1_n}
C {lab_pin.sym} -160 480 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 450 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 40 370 0 0 {name=Ninv2_p model=pmos_rvt nfin=2 nf=1}
C {lab_pin.sym} 20 370 0 0 {name=l85 sig_type=std_logic lab=rstep2}
C {lab_pin.sym} 60 400 0 1 {name=l86 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 60 340 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 40 450 0 0 {name=Ninv2_n model=nmos_rvt nfin=2 nf=1}
C {lab_pin.sym} 20 450 0 0 {name=l89 sig_type=std_logic lab=rstep2}
C {lab_pin.sym} 60 420 0 1 {name=l90 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 60 480 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 450 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -480 0 0 {name=Cw1}
C {lab_pin.sym} 600 -500 0 1 {name=l93 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 -470 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -420 0 0 {name=Cw2}
C {lab_pin.sym} 600 -440 0 1 {name=l95 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 -410 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -360 0 0 {name=Cw3}
C {lab_pin.sym} 600 -380 0 1 {name=l97 sig_type=std_logic lab=b0}
C {lab_pin.sym} 600 -350 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -300 0 0 {name=Cw4}
C {lab_pin.sym} 600 -320 0 1 {name=l99 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 -290 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -240 0 0 {name=Cw5}
C {lab_pin.sym} 600 -260 0 1 {name=l101 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 -230 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -180 0 0 {name=Cw6}
C {lab_pin.sym} 600 -200 0 1 {name=l103 sig_type=std_logic lab=rstep0_n}
C {lab_pin.sym} 600 -170 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -120 0 0 {name=Cw7}
C {lab_pin.sym} 600 -140 0 1 {name=l105 sig_type=std_logic lab=rstep1_n}
C {lab_pin.sym} 600 -110 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 -60 0 0 {name=Cw8}
C {lab_pin.sym} 600 -80 0 1 {name=l107 sig_type=std_logic lab=rstep2_n}
C {lab_pin.sym} 600 -50 0 1 {name=l108 sig_type=std_logic lab=vss}
