v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weak-inversion beta multiplier} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=en}
C {opin.sym} -500 -280 0 0 {name=p2 lab=nbias}
C {opin.sym} -500 -260 0 0 {name=p3 lab=pbias}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=vss}
T {core pair} -300 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 0 0 0 {name=Nref model=nmos_lvt nfin=4 nf=1}
C {lab_pin.sym} -220 0 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 -30 0 1 {name=l2 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -180 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit: 1 uA in weak inversion} -220 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 0 0 0 {name=Nref_cascode model=nmos_slvt nfin=4 nf=2}
C {lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 -30 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l8 sig_type=std_logic lab=ref_mid}
T {slvt, twice the width: holds the lower drain flat} 200 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 0 0 0 {name=Nwide model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 -30 0 1 {name=l10 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l12 sig_type=std_logic lab=tail}
T {8 units: n VT ln 8 across Rref} 620 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 0 0 0 {name=Nwide_cascode model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 1040 0 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 -30 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 30 0 1 {name=l16 sig_type=std_logic lab=wide_mid}
T {slvt, twice the width: holds the lower drain flat} 1040 45 0 0 0.15 0.15 {}
C {devices/res.sym} 1480 0 0 0 {name=Rref value=58k}
C {lab_pin.sym} 1480 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 30 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1 uA at 25 C} 1460 45 0 0 0.15 0.15 {}
T {current mirror} -300 150 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 260 0 0 {name=Nmirror model=pmos_lvt nfin=4 nf=1}
C {lab_pin.sym} -220 260 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 230 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 260 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 290 0 1 {name=l22 sig_type=std_logic lab=mirror_mid}
T {weak inversion at 1 uA} -220 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 260 0 0 {name=Nmirror_cascode model=pmos_slvt nfin=4 nf=2}
C {lab_pin.sym} 200 260 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 230 0 1 {name=l24 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 240 260 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 290 0 1 {name=l26 sig_type=std_logic lab=pbias}
T {slvt, twice the width: holds the lower drain flat} 200 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 260 0 0 {name=Ncopy model=pmos_lvt nfin=4 nf=1}
C {lab_pin.sym} 620 260 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 230 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 260 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 290 0 1 {name=l30 sig_type=std_logic lab=copy_mid}
T {equal to Nmirror} 620 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 260 0 0 {name=Ncopy_cascode model=pmos_slvt nfin=4 nf=2}
C {lab_pin.sym} 1040 260 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 230 0 1 {name=l32 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1080 260 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 290 0 1 {name=l34 sig_type=std_logic lab=nbias}
T {slvt, twice the width: holds the lower drain flat} 1040 305 0 0 0.15 0.15 {}
T {start-up} -300 410 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 520 0 0 {name=Nsense model=nmos_lvt nfin=4 nf=4}
C {lab_pin.sym} -220 520 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 490 0 1 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} -180 520 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 550 0 1 {name=l38 sig_type=std_logic lab=vss}
T {overrides Rstart once running} -220 565 0 0 0.15 0.15 {}
C {devices/res.sym} 220 520 0 0 {name=Rstart value=1Meg}
C {lab_pin.sym} 220 490 0 1 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 550 0 1 {name=l40 sig_type=std_logic lab=kick}
T {under 1 uA of pull-up} 200 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 520 0 0 {name=Nkick model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 620 520 0 0 {name=l41 sig_type=std_logic lab=kick}
C {lab_pin.sym} 660 490 0 1 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 520 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 550 0 1 {name=l44 sig_type=std_logic lab=nbias}
T {opens both branches from zero current} 620 565 0 0 0.15 0.15 {}
T {enable} -300 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 780 0 0 {name=Ninvp model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 780 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 750 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 780 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 810 0 1 {name=l48 sig_type=std_logic lab=enb}
T {minimum inverter} -220 825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 780 0 0 {name=Ninvn model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 200 780 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 750 0 1 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 780 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 810 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum inverter} 200 825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 780 0 0 {name=Nclamp model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 620 780 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 750 0 1 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 780 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 810 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds nbias at vss when disabled} 620 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 780 0 0 {name=Nrelease model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1040 780 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 750 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 780 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 810 0 1 {name=l60 sig_type=std_logic lab=pbias}
T {holds pbias at vdd when disabled} 1040 825 0 0 0.15 0.15 {}
C {devices/wire.sym} -200 1040 0 0 {name=Cw1}
C {lab_pin.sym} -200 1020 0 1 {name=l61 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -200 1050 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 1040 0 0 {name=Cw2}
C {lab_pin.sym} -40 1020 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -40 1050 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 1040 0 0 {name=Cw3}
C {lab_pin.sym} 120 1020 0 1 {name=l65 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 120 1050 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 1040 0 0 {name=Cw4}
C {lab_pin.sym} 280 1020 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 1050 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 1040 0 0 {name=Cw5}
C {lab_pin.sym} 440 1020 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 1050 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 1040 0 0 {name=Cw6}
C {lab_pin.sym} 600 1020 0 1 {name=l71 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 600 1050 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/wire.sym} -200 1140 0 0 {name=Cw7}
C {lab_pin.sym} -200 1120 0 1 {name=l73 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} -200 1150 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 1140 0 0 {name=Cw8}
C {lab_pin.sym} -40 1120 0 1 {name=l75 sig_type=std_logic lab=kick}
C {lab_pin.sym} -40 1150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 1140 0 0 {name=Cw9}
C {lab_pin.sym} 120 1120 0 1 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 1150 0 1 {name=l78 sig_type=std_logic lab=vss}
