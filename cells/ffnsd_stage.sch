v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FFNSD delay stage} -300 -330 0 0 0.4 0.4 {}
T {negative-skewed pull-up} 40 -250 0 0 0.2 0.2 {}
T {two thirds of Mn: the pull-up starts
early from node k-3, so it needs less width} 40 -220 0 0 0.15 0.15 {}
T {main pull-down} -260 -110 0 0 0.2 0.2 {}
T {sets the edge rate at 4 GHz with the bank at mid code,
unstarved, so it keeps the intended mode at any vctrl} -260 -90 0 0 0.15 0.15 {}
T {feed-forward pull-down} 40 -110 0 0 0.2 0.2 {}
T {starved by the footer: vctrl sets how much the
feed-forward path speeds the edge, from none
(the NSD ring) to about 1.5 times at the top} 40 -90 0 0 0.15 0.15 {}
T {feed-forward footer} -260 70 0 0 0.2 0.2 {}
T {twice Mf: off below Vth, near full Mf at vdd - 0.2 V} -260 90 0 0 0.15 0.15 {}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=in1}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=in3}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=Nmp model=pmos_lvt nfin=4 nf=17}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=in3}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/nfet.sym} -100 -40 0 0 {name=Nmn model=nmos_lvt nfin=4 nf=26}
C {lab_pin.sym} -120 -40 0 0 {name=l5 sig_type=std_logic lab=in1}
C {lab_pin.sym} -80 -70 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -10 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 100 -40 0 0 {name=Nmf model=nmos_lvt nfin=4 nf=18}
C {lab_pin.sym} 80 -40 0 0 {name=l9 sig_type=std_logic lab=in3}
C {lab_pin.sym} 120 -70 0 1 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -10 0 1 {name=l12 sig_type=std_logic lab=foot}
C {devices/nfet.sym} -100 140 0 0 {name=Nfv model=nmos_lvt nfin=4 nf=36}
C {lab_pin.sym} -120 140 0 0 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -80 110 0 1 {name=l14 sig_type=std_logic lab=foot}
C {lab_pin.sym} -80 140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/wire.sym} 250 -180 0 0 {name=Cw1}
C {lab_pin.sym} 250 -200 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 250 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/wire.sym} 250 40 0 0 {name=Cw2}
C {lab_pin.sym} 250 20 0 1 {name=l23 sig_type=std_logic lab=foot}
C {lab_pin.sym} 250 50 0 1 {name=l24 sig_type=std_logic lab=vss}
