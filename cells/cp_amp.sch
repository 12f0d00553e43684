v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy-branch buffer} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {opin.sym} -500 -280 0 0 {name=p2 lab=out}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=nbias}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=vss}
T {input stage} -300 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 0 0 0 {name=Nfeedback model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} -220 0 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -180 -30 0 1 {name=l2 sig_type=std_logic lab=left}
C {lab_pin.sym} -180 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l4 sig_type=std_logic lab=common}
T {slvt in deep weak inversion: works down to 0.2 V} -220 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 0 0 0 {name=Ninput model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -30 0 1 {name=l6 sig_type=std_logic lab=drive}
C {lab_pin.sym} 240 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l8 sig_type=std_logic lab=common}
T {equal to Nfeedback} 200 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 0 0 0 {name=Nmirror model=pmos_slvt nfin=3 nf=1}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=left}
C {lab_pin.sym} 660 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 30 0 1 {name=l12 sig_type=std_logic lab=left}
T {slvt at the density of Npull: pair headroom at the top} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 0 0 0 {name=Nload model=pmos_slvt nfin=3 nf=1}
C {lab_pin.sym} 1040 0 0 0 {name=l13 sig_type=std_logic lab=left}
C {lab_pin.sym} 1080 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 30 0 1 {name=l16 sig_type=std_logic lab=drive}
T {equal to Nmirror} 1040 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 0 0 0 {name=Ntail model=nmos_lvt nfin=4 nf=4}
C {lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 sig_type=std_logic lab=common}
C {lab_pin.sym} 1500 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 bias units} 1460 45 0 0 0.15 0.15 {}
T {output stage} -300 150 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 260 0 0 {name=Npull model=pmos_slvt nfin=4 nf=32}
C {lab_pin.sym} -220 260 0 0 {name=l21 sig_type=std_logic lab=drive}
C {lab_pin.sym} -180 230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 290 0 1 {name=l24 sig_type=std_logic lab=out}
T {sources Nsink plus 63 uA at vdd - 0.2 V} -220 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 260 0 0 {name=Nsink model=nmos_lvt nfin=4 nf=100}
C {lab_pin.sym} 200 260 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 230 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 290 0 1 {name=l28 sig_type=std_logic lab=vss}
T {100 bias units: takes 63 uA with margin} 200 305 0 0 0.15 0.15 {}
C {devices/cap.sym} 640 260 0 0 {name=Cmiller value=200f}
C {lab_pin.sym} 640 230 0 1 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 640 290 0 1 {name=l30 sig_type=std_logic lab=out}
T {pole splitting} 620 305 0 0 0.15 0.15 {}
C {devices/cap.sym} 1060 260 0 0 {name=Chold value=1p}
C {lab_pin.sym} 1060 230 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 290 0 1 {name=l32 sig_type=std_logic lab=vss}
T {absorbs the pump pulses} 1040 305 0 0 0.15 0.15 {}
C {devices/wire.sym} -200 520 0 0 {name=Cw1}
C {lab_pin.sym} -200 500 0 1 {name=l33 sig_type=std_logic lab=left}
C {lab_pin.sym} -200 530 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 520 0 0 {name=Cw2}
C {lab_pin.sym} -40 500 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} -40 530 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 520 0 0 {name=Cw3}
C {lab_pin.sym} 120 500 0 1 {name=l37 sig_type=std_logic lab=common}
C {lab_pin.sym} 120 530 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 520 0 0 {name=Cw4}
C {lab_pin.sym} 280 500 0 1 {name=l39 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 530 0 1 {name=l40 sig_type=std_logic lab=vss}
