v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider clock buffer} -300 -470 0 0 0.4 0.4 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=in}
C {opin.sym} -400 -340 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vss}
T {The ring's node rises slowly and stops short of vdd at the slow bands, where the first TSPC stage
would follow its clock instead of toggling, so that stage takes rail-to-rail edges from here.} -300 -430 0 0 0.15 0.15 {}
T {input inverter} -300 -320 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -260 0 0 {name=Ninput_p model=pmos_lvt nfin=2 nf=2}
C {lab_pin.sym} -220 -260 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 -290 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l4 sig_type=std_logic lab=mid}
T {equal to the nfet: threshold near the middle of the node's swing} -220 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 -260 0 0 {name=Ninput_n model=nmos_lvt nfin=2 nf=2}
C {lab_pin.sym} 40 -260 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 -290 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 -260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {eight fins in all, as the TSPC stage's clocked gates: the ring tap keeps its load} 40 -215 0 0 0.15 0.15 {}
T {output inverter} -300 -150 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -90 0 0 {name=Noutput_p model=pmos_lvt nfin=2 nf=2}
C {lab_pin.sym} -220 -90 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -180 -120 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l12 sig_type=std_logic lab=out}
T {equal to the nfet: symmetric edges} -220 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 -90 0 0 {name=Noutput_n model=nmos_lvt nfin=2 nf=2}
C {lab_pin.sym} 40 -90 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 -120 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 -90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {fanout of one into the four clocked gates} 40 -45 0 0 0.15 0.15 {}
T {wire loads} -300 20 0 0 0.25 0.25 {}
C {devices/wire.sym} -200 80 0 0 {name=Cw1}
C {lab_pin.sym} -200 60 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} -200 90 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/wire.sym} -80 80 0 0 {name=Cw2}
C {lab_pin.sym} -80 60 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 90 0 1 {name=l20 sig_type=std_logic lab=vss}
