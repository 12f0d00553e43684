v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control voltage preset} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -700 -480 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=c1}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=hold_low}
C {ipin.sym} -700 -420 0 0 {name=p4 lab=hold_mid}
C {ipin.sym} -700 -400 0 0 {name=p5 lab=hold_high}
C {iopin.sym} -700 -380 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p7 lab=vss}
T {gated ladder} -510 -400 0 0 0.2 0.2 {}
T {taps at 3/7, 1/2 and 4/7 of vdd
counting 2.5 ohm in each gate device} -410 -380 0 0 0.15 0.15 {}
C {devices/res.sym} -450 -300 0 0 {name=Rtop value=94}
C {lab_pin.sym} -450 -330 0 1 {name=l1 sig_type=std_logic lab=head}
C {lab_pin.sym} -450 -270 0 1 {name=l2 sig_type=std_logic lab=tap_high}
C {devices/res.sym} -450 -220 0 0 {name=Rupper value=16.05}
C {lab_pin.sym} -450 -250 0 1 {name=l3 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} -450 -190 0 1 {name=l4 sig_type=std_logic lab=tap_mid}
C {devices/res.sym} -450 -140 0 0 {name=Rlower value=16.05}
C {lab_pin.sym} -450 -170 0 1 {name=l5 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} -450 -110 0 1 {name=l6 sig_type=std_logic lab=tap_low}
C {devices/res.sym} -450 -60 0 0 {name=Rbottom value=94}
C {lab_pin.sym} -450 -90 0 1 {name=l7 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} -450 -30 0 1 {name=l8 sig_type=std_logic lab=foot}
T {about 55 ohm seen from a tap,
two thirds of the C1 time constant} -410 -320 0 0 0.15 0.15 {}
T {50 mV steps at 0.7 V} -410 -230 0 0 0.15 0.15 {}
C {devices/res.sym} -690 -260 0 0 {name=Rkeep_top value=25k}
C {lab_pin.sym} -690 -290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -690 -230 0 1 {name=l10 sig_type=std_logic lab=tap_mid}
C {devices/res.sym} -690 -120 0 0 {name=Rkeep_bottom value=25k}
C {lab_pin.sym} -690 -150 0 1 {name=l11 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} -690 -90 0 1 {name=l12 sig_type=std_logic lab=vss}
T {idle keeper} -780 -340 0 0 0.15 0.15 {}
T {holds the idle taps near mid
against the header's leakage,
so the switches stay off} -780 -320 0 0 0.15 0.15 {}
C {devices/wire.sym} -570 -320 0 0 {name=Cw1}
C {lab_pin.sym} -570 -340 0 1 {name=l13 sig_type=std_logic lab=head}
C {lab_pin.sym} -570 -310 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/wire.sym} -570 -250 0 0 {name=Cw2}
C {lab_pin.sym} -570 -270 0 1 {name=l15 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} -570 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/wire.sym} -570 -180 0 0 {name=Cw3}
C {lab_pin.sym} -570 -200 0 1 {name=l17 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} -570 -170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/wire.sym} -570 -110 0 0 {name=Cw4}
C {lab_pin.sym} -570 -130 0 1 {name=l19 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} -570 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/wire.sym} -570 -40 0 0 {name=Cw5}
C {lab_pin.sym} -570 -60 0 1 {name=l21 sig_type=std_logic lab=foot}
C {lab_pin.sym} -570 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
T {low level} -140 -560 0 0 0.2 0.2 {}
C {devices/pfet.sym} -100 -480 0 0 {name=Nlow_inv_p model=pmos_lvt nfin=4 nf=8}
C {lab_pin.sym} -120 -480 0 0 {name=l23 sig_type=std_logic lab=hold_low}
C {lab_pin.sym} -80 -510 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -450 0 1 {name=l25 sig_type=std_logic lab=hold_low_n}
C {lab_pin.sym} -80 -480 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} -100 -400 0 0 {name=Nlow_inv_n model=nmos_lvt nfin=4 nf=6}
C {lab_pin.sym} -120 -400 0 0 {name=l27 sig_type=std_logic lab=hold_low}
C {lab_pin.sym} -80 -430 0 1 {name=l28 sig_type=std_logic lab=hold_low_n}
C {lab_pin.sym} -80 -370 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {inverter for the p-side gates} 40 -500 0 0 0.15 0.15 {}
T {about 0.2 ns edges into
3800 fins of p-side gates} 40 -480 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 -300 0 0 {name=Nlow_head model=pmos_rvt nfin=4 nf=840}
C {lab_pin.sym} -120 -300 0 0 {name=l31 sig_type=std_logic lab=hold_low_n}
C {lab_pin.sym} -80 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -270 0 1 {name=l33 sig_type=std_logic lab=head}
C {lab_pin.sym} -80 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {ladder header} 40 -320 0 0 0.15 0.15 {}
T {2.5 ohm at tt, so its spread moves
the taps by under 1 mV. rvt leaks
a fifth of lvt when idle} 40 -300 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -200 0 0 {name=Nlow_foot model=nmos_rvt nfin=4 nf=600}
C {lab_pin.sym} -120 -200 0 0 {name=l35 sig_type=std_logic lab=hold_low}
C {lab_pin.sym} -80 -230 0 1 {name=l36 sig_type=std_logic lab=foot}
C {lab_pin.sym} -80 -170 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {ladder footer} 40 -220 0 0 0.15 0.15 {}
T {matches the header, so mid
stays within 0.5 mV of vdd/2} 40 -200 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -80 0 0 {name=Nlow_c1_n model=nmos_lvt nfin=4 nf=96}
C {lab_pin.sym} -120 -80 0 0 {name=l39 sig_type=std_logic lab=hold_low}
C {lab_pin.sym} -80 -110 0 1 {name=l40 sig_type=std_logic lab=c1}
C {lab_pin.sym} -80 -50 0 1 {name=l41 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} -80 -80 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 60 -80 0 0 {name=Nlow_c1_p model=pmos_lvt nfin=4 nf=96}
C {lab_pin.sym} 40 -80 0 0 {name=l43 sig_type=std_logic lab=hold_low_n}
C {lab_pin.sym} 80 -110 0 1 {name=l44 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} 80 -50 0 1 {name=l45 sig_type=std_logic lab=c1}
C {lab_pin.sym} 80 -80 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {C1 switch} -140 -20 0 0 0.15 0.15 {}
T {about 30 ohm at ss near mid,
so tau on 84 pF is under 9 ns} -140 0 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 100 0 0 {name=Nlow_vctrl_n model=nmos_lvt nfin=2 nf=8}
C {lab_pin.sym} -120 100 0 0 {name=l47 sig_type=std_logic lab=hold_low}
C {lab_pin.sym} -80 70 0 1 {name=l48 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -80 130 0 1 {name=l49 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} -80 100 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 60 100 0 0 {name=Nlow_vctrl_p model=pmos_lvt nfin=2 nf=8}
C {lab_pin.sym} 40 100 0 0 {name=l51 sig_type=std_logic lab=hold_low_n}
C {lab_pin.sym} 80 70 0 1 {name=l52 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} 80 130 0 1 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 100 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {vctrl switch} -140 160 0 0 0.15 0.15 {}
T {C2 is a sixteenth of C1,
so 16 fins a side keep pace} -140 180 0 0 0.15 0.15 {}
C {devices/wire.sym} 200 -420 0 0 {name=Cw6}
C {lab_pin.sym} 200 -440 0 1 {name=l55 sig_type=std_logic lab=hold_low_n}
C {lab_pin.sym} 200 -410 0 1 {name=l56 sig_type=std_logic lab=vss}
T {mid level} 280 -560 0 0 0.2 0.2 {}
T {devices sized as the low level} 280 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -480 0 0 {name=Nmid_inv_p model=pmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 300 -480 0 0 {name=l57 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 340 -510 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -450 0 1 {name=l59 sig_type=std_logic lab=hold_mid_n}
C {lab_pin.sym} 340 -480 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 320 -400 0 0 {name=Nmid_inv_n model=nmos_lvt nfin=4 nf=6}
C {lab_pin.sym} 300 -400 0 0 {name=l61 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 340 -430 0 1 {name=l62 sig_type=std_logic lab=hold_mid_n}
C {lab_pin.sym} 340 -370 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 320 -300 0 0 {name=Nmid_head model=pmos_rvt nfin=4 nf=840}
C {lab_pin.sym} 300 -300 0 0 {name=l65 sig_type=std_logic lab=hold_mid_n}
C {lab_pin.sym} 340 -330 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -270 0 1 {name=l67 sig_type=std_logic lab=head}
C {lab_pin.sym} 340 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 320 -200 0 0 {name=Nmid_foot model=nmos_rvt nfin=4 nf=600}
C {lab_pin.sym} 300 -200 0 0 {name=l69 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 340 -230 0 1 {name=l70 sig_type=std_logic lab=foot}
C {lab_pin.sym} 340 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 320 -80 0 0 {name=Nmid_c1_n model=nmos_lvt nfin=4 nf=96}
C {lab_pin.sym} 300 -80 0 0 {name=l73 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 340 -110 0 1 {name=l74 sig_type=std_logic lab=c1}
C {lab_pin.sym} 340 -50 0 1 {name=l75 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 340 -80 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 480 -80 0 0 {name=Nmid_c1_p model=pmos_lvt nfin=4 nf=96}
C {lab_pin.sym} 460 -80 0 0 {name=l77 sig_type=std_logic lab=hold_mid_n}
C {lab_pin.sym} 500 -110 0 1 {name=l78 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 500 -50 0 1 {name=l79 sig_type=std_logic lab=c1}
C {lab_pin.sym} 500 -80 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 320 100 0 0 {name=Nmid_vctrl_n model=nmos_lvt nfin=2 nf=8}
C {lab_pin.sym} 300 100 0 0 {name=l81 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 340 70 0 1 {name=l82 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 340 130 0 1 {name=l83 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 340 100 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 480 100 0 0 {name=Nmid_vctrl_p model=pmos_lvt nfin=2 nf=8}
C {lab_pin.sym} 460 100 0 0 {name=l85 sig_type=std_logic lab=hold_mid_n}
C {lab_pin.sym} 500 70 0 1 {name=l86 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 500 130 0 1 {name=l87 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/wire.sym} 620 -420 0 0 {name=Cw7}
C {lab_pin.sym} 620 -440 0 1 {name=l89 sig_type=std_logic lab=hold_mid_n}
C {lab_pin.sym} 620 -410 0 1 {name=l90 sig_type=std_logic lab=vss}
T {high level} 700 -560 0 0 0.2 0.2 {}
T {devices sized as the low level} 700 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 740 -480 0 0 {name=Nhigh_inv_p model=pmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 720 -480 0 0 {name=l91 sig_type=std_logic lab=hold_high}
C {lab_pin.sym} 760 -510 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -450 0 1 {name=l93 sig_type=std_logic lab=hold_high_n}
C {lab_pin.sym} 760 -480 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 740 -400 0 0 {name=Nhigh_inv_n model=nmos_lvt nfin=4 nf=6}
C {lab_pin.sym} 720 -400 0 0 {name=l95 sig_type=std_logic lab=hold_high}
C {lab_pin.sym} 760 -430 0 1 {name=l96 sig_type=std_logic lab=hold_high_n}
C {lab_pin.sym} 760 -370 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -400 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 740 -300 0 0 {name=Nhigh_head model=pmos_rvt nfin=4 nf=840}
C {lab_pin.sym} 720 -300 0 0 {name=l99 sig_type=std_logic lab=hold_high_n}
C {lab_pin.sym} 760 -330 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -270 0 1 {name=l101 sig_type=std_logic lab=head}
C {lab_pin.sym} 760 -300 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 740 -200 0 0 {name=Nhigh_foot model=nmos_rvt nfin=4 nf=600}
C {lab_pin.sym} 720 -200 0 0 {name=l103 sig_type=std_logic lab=hold_high}
C {lab_pin.sym} 760 -230 0 1 {name=l104 sig_type=std_logic lab=foot}
C {lab_pin.sym} 760 -170 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 740 -80 0 0 {name=Nhigh_c1_n model=nmos_lvt nfin=4 nf=96}
C {lab_pin.sym} 720 -80 0 0 {name=l107 sig_type=std_logic lab=hold_high}
C {lab_pin.sym} 760 -110 0 1 {name=l108 sig_type=std_logic lab=c1}
C {lab_pin.sym} 760 -50 0 1 {name=l109 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 760 -80 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 900 -80 0 0 {name=Nhigh_c1_p model=pmos_lvt nfin=4 nf=96}
C {lab_pin.sym} 880 -80 0 0 {name=l111 sig_type=std_logic lab=hold_high_n}
C {lab_pin.sym} 920 -110 0 1 {name=l112 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 920 -50 0 1 {name=l113 sig_type=std_logic lab=c1}
C {lab_pin.sym} 920 -80 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 740 100 0 0 {name=Nhigh_vctrl_n model=nmos_lvt nfin=2 nf=8}
C {lab_pin.sym} 720 100 0 0 {name=l115 sig_type=std_logic lab=hold_high}
C {lab_pin.sym} 760 70 0 1 {name=l116 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 760 130 0 1 {name=l117 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 760 100 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 900 100 0 0 {name=Nhigh_vctrl_p model=pmos_lvt nfin=2 nf=8}
C {lab_pin.sym} 880 100 0 0 {name=l119 sig_type=std_logic lab=hold_high_n}
C {lab_pin.sym} 920 70 0 1 {name=l120 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 920 130 0 1 {name=l121 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 100 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/wire.sym} 1040 -420 0 0 {name=Cw8}
C {lab_pin.sym} 1040 -440 0 1 {name=l123 sig_type=std_logic lab=hold_high_n}
C {lab_pin.sym} 1040 -410 0 1 {name=l124 sig_type=std_logic lab=vss}
