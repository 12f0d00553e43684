v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-order loop filter} -300 -250 0 0 0.4 0.4 {}
T {zero resistor} -120 -170 0 0 0.2 0.2 {}
T {sets the 3.5 MHz unity gain at 40 uA
and 4 GHz/V, which centres the
bandwidth over corners and crossings} -120 -150 0 0 0.15 0.15 {}
T {integrating capacitor} 60 -60 0 0 0.2 0.2 {}
T {zero at 1.0 MHz, under a third
of the unity-gain frequency} 60 -40 0 0 0.15 0.15 {}
T {ripple capacitor} -260 -60 0 0 0.2 0.2 {}
T {C1/23: pole at 25 MHz, seven times
unity gain, for phase margin at ss} -260 -40 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=c1}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {devices/res.sym} 0 -120 0 0 {name=R1 value=2.2k}
C {lab_pin.sym} 0 -150 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -90 0 1 {name=l2 sig_type=std_logic lab=c1}
C {devices/cap.sym} 0 0 0 0 {name=C1 value=70p}
C {lab_pin.sym} 0 -30 0 1 {name=l3 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/cap.sym} -150 0 0 0 {name=C2 value=3p}
C {lab_pin.sym} -150 -30 0 1 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -150 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/wire.sym} 200 -140 0 0 {name=Cw1}
C {lab_pin.sym} 200 -160 0 1 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 200 -130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/wire.sym} 200 -40 0 0 {name=Cw2}
C {lab_pin.sym} 200 -60 0 1 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 200 -30 0 1 {name=l10 sig_type=std_logic lab=vss}
