v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lock window} -300 -470 0 0 0.4 0.4 {}
T {The sample clock rises one reset path plus about 25 ps after the earlier of up and dn.
If the pulse is still high then, the later edge was too far behind and phase_ok goes low.} -300 -425 0 0 0.2 0.2 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=dn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=phase_ok}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {either pulse} -300 -320 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -260 0 0 {name=Neither_p1 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 -260 0 0 {name=l1 sig_type=std_logic lab=up}
C {lab_pin.sym} -180 -290 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l4 sig_type=std_logic lab=either_up}
T {twice: series pair} -220 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 -260 0 0 {name=Neither_p2 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 -260 0 0 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 -290 0 1 {name=l6 sig_type=std_logic lab=either_up}
C {lab_pin.sym} 80 -260 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -230 0 1 {name=l8 sig_type=std_logic lab=pulse_b}
T {twice: series pair} 40 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -260 0 0 {name=Neither_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 -260 0 0 {name=l9 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 -290 0 1 {name=l10 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 340 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as the reset detect pair} 300 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -260 0 0 {name=Neither_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 -260 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 -290 0 1 {name=l14 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 600 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as the reset detect pair} 560 -215 0 0 0.15 0.15 {}
T {reset path replica} -300 -150 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -90 0 0 {name=Nreplica1_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -90 0 0 {name=l17 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} -180 -120 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l20 sig_type=std_logic lab=replica1_up}
T {stacked pair: slow edge} -220 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 -90 0 0 {name=Nreplica1_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 -90 0 0 {name=l21 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 80 -120 0 1 {name=l22 sig_type=std_logic lab=replica1_up}
C {lab_pin.sym} 80 -90 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -60 0 1 {name=l24 sig_type=std_logic lab=delay1}
T {equal to the stack} 40 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -90 0 0 {name=Nreplica1_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 -90 0 0 {name=l25 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 340 -120 0 1 {name=l26 sig_type=std_logic lab=replica1_down}
C {lab_pin.sym} 340 -90 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -60 0 1 {name=l28 sig_type=std_logic lab=vss}
T {copy of the first reset stage} 300 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -90 0 0 {name=Nreplica1_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 -90 0 0 {name=l29 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 600 -120 0 1 {name=l30 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 600 -90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -60 0 1 {name=l32 sig_type=std_logic lab=replica1_down}
T {equal to the stack} 560 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 -90 0 0 {name=Nreplica2_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 -90 0 0 {name=l33 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 860 -120 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -60 0 1 {name=l36 sig_type=std_logic lab=delay2}
T {equal to the nfet} 820 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 -90 0 0 {name=Nreplica2_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 -90 0 0 {name=l37 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1120 -120 0 1 {name=l38 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1120 -90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {copy of the second reset stage} 1080 -45 0 0 0.15 0.15 {}
T {window margin} -300 20 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 80 0 0 {name=Nmargin1_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 80 0 0 {name=l41 sig_type=std_logic lab=delay2}
C {lab_pin.sym} -180 50 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 110 0 1 {name=l44 sig_type=std_logic lab=margin1_up}
T {stacked pair: slow edge} -220 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 80 0 0 {name=Nmargin1_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 80 0 0 {name=l45 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 80 50 0 1 {name=l46 sig_type=std_logic lab=margin1_up}
C {lab_pin.sym} 80 80 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 110 0 1 {name=l48 sig_type=std_logic lab=delay3}
T {equal to the stack} 40 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 80 0 0 {name=Nmargin1_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 80 0 0 {name=l49 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 340 50 0 1 {name=l50 sig_type=std_logic lab=margin1_down}
C {lab_pin.sym} 340 80 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 110 0 1 {name=l52 sig_type=std_logic lab=vss}
T {stacked pair: slow edge} 300 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 80 0 0 {name=Nmargin1_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 80 0 0 {name=l53 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 600 50 0 1 {name=l54 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 600 80 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 110 0 1 {name=l56 sig_type=std_logic lab=margin1_down}
T {equal to the stack} 560 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 80 0 0 {name=Nmargin2_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 80 0 0 {name=l57 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 860 50 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 80 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 110 0 1 {name=l60 sig_type=std_logic lab=margin2_up}
T {stacked pair: slow edge} 820 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 80 0 0 {name=Nmargin2_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 80 0 0 {name=l61 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1120 50 0 1 {name=l62 sig_type=std_logic lab=margin2_up}
C {lab_pin.sym} 1120 80 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l64 sig_type=std_logic lab=delay4}
T {equal to the stack} 1080 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 80 0 0 {name=Nmargin2_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 80 0 0 {name=l65 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1380 50 0 1 {name=l66 sig_type=std_logic lab=margin2_down}
C {lab_pin.sym} 1380 80 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 110 0 1 {name=l68 sig_type=std_logic lab=vss}
T {stacked pair: slow edge} 1340 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 80 0 0 {name=Nmargin2_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 80 0 0 {name=l69 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1640 50 0 1 {name=l70 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 1640 80 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 110 0 1 {name=l72 sig_type=std_logic lab=margin2_down}
T {equal to the stack} 1600 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1880 80 0 0 {name=Nmargin3_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 80 0 0 {name=l73 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 1900 50 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 80 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 110 0 1 {name=l76 sig_type=std_logic lab=margin3_up}
T {stacked pair: slow edge} 1860 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2140 80 0 0 {name=Nmargin3_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2120 80 0 0 {name=l77 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 2160 50 0 1 {name=l78 sig_type=std_logic lab=margin3_up}
C {lab_pin.sym} 2160 80 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 110 0 1 {name=l80 sig_type=std_logic lab=delay5}
T {equal to the stack} 2120 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2400 80 0 0 {name=Nmargin3_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2380 80 0 0 {name=l81 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 2420 50 0 1 {name=l82 sig_type=std_logic lab=margin3_down}
C {lab_pin.sym} 2420 80 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 110 0 1 {name=l84 sig_type=std_logic lab=vss}
T {stacked pair: slow edge} 2380 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 80 0 0 {name=Nmargin3_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2640 80 0 0 {name=l85 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 2680 50 0 1 {name=l86 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 2680 80 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 110 0 1 {name=l88 sig_type=std_logic lab=margin3_down}
T {equal to the stack} 2640 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2920 80 0 0 {name=Nmargin4_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2900 80 0 0 {name=l89 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 2940 50 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 80 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 110 0 1 {name=l92 sig_type=std_logic lab=margin4_up}
T {stacked pair: slow edge} 2900 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3180 80 0 0 {name=Nmargin4_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3160 80 0 0 {name=l93 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 3200 50 0 1 {name=l94 sig_type=std_logic lab=margin4_up}
C {lab_pin.sym} 3200 80 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 110 0 1 {name=l96 sig_type=std_logic lab=delay6}
T {equal to the stack} 3160 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3440 80 0 0 {name=Nmargin4_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3420 80 0 0 {name=l97 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 3460 50 0 1 {name=l98 sig_type=std_logic lab=margin4_down}
C {lab_pin.sym} 3460 80 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 110 0 1 {name=l100 sig_type=std_logic lab=vss}
T {stacked pair: slow edge} 3420 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3700 80 0 0 {name=Nmargin4_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3680 80 0 0 {name=l101 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 3720 50 0 1 {name=l102 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 3720 80 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 110 0 1 {name=l104 sig_type=std_logic lab=margin4_down}
T {equal to the stack} 3680 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3960 80 0 0 {name=Nmargin5_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 3940 80 0 0 {name=l105 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 3980 50 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 80 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 110 0 1 {name=l108 sig_type=std_logic lab=delay7}
T {equal to the nfet} 3940 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4220 80 0 0 {name=Nmargin5_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 4200 80 0 0 {name=l109 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 4240 50 0 1 {name=l110 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 4240 80 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 110 0 1 {name=l112 sig_type=std_logic lab=vss}
T {trims the window to 25 ps} 4200 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4480 80 0 0 {name=Nmargin6_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 4460 80 0 0 {name=l113 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 4500 50 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 80 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 110 0 1 {name=l116 sig_type=std_logic lab=sample_b}
T {equal to the nfet} 4460 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4740 80 0 0 {name=Nmargin6_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 4720 80 0 0 {name=l117 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 4760 50 0 1 {name=l118 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 4760 80 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4760 110 0 1 {name=l120 sig_type=std_logic lab=vss}
T {trims the window to 25 ps} 4720 125 0 0 0.15 0.15 {}
T {sample clock} -300 190 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 250 0 0 {name=Nclock1_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 250 0 0 {name=l121 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -180 220 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 250 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 280 0 1 {name=l124 sig_type=std_logic lab=sample}
T {equal to the nfet} -220 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 250 0 0 {name=Nclock1_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 250 0 0 {name=l125 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 80 220 0 1 {name=l126 sig_type=std_logic lab=sample}
C {lab_pin.sym} 80 250 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 280 0 1 {name=l128 sig_type=std_logic lab=vss}
T {drives both latch clocks} 40 295 0 0 0.15 0.15 {}
T {master latch} -300 360 0 0 0.25 0.25 {}
C {devices/nfet.sym} -200 420 0 0 {name=Nmaster_pass_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 420 0 0 {name=l129 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -180 390 0 1 {name=l130 sig_type=std_logic lab=master}
C {lab_pin.sym} -180 420 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 450 0 1 {name=l132 sig_type=std_logic lab=pulse_b}
T {minimum: latch input} -220 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 420 0 0 {name=Nmaster_pass_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 420 0 0 {name=l133 sig_type=std_logic lab=sample}
C {lab_pin.sym} 80 390 0 1 {name=l134 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 80 420 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 450 0 1 {name=l136 sig_type=std_logic lab=master}
T {minimum: latch input} 40 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 420 0 0 {name=Nmaster_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 420 0 0 {name=l137 sig_type=std_logic lab=master}
C {lab_pin.sym} 340 390 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 420 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 450 0 1 {name=l140 sig_type=std_logic lab=master_b}
T {equal to the nfet} 300 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 420 0 0 {name=Nmaster_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 420 0 0 {name=l141 sig_type=std_logic lab=master}
C {lab_pin.sym} 600 390 0 1 {name=l142 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 600 420 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 450 0 1 {name=l144 sig_type=std_logic lab=vss}
T {minimum: latch node} 560 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 420 0 0 {name=Nmaster_hold_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 420 0 0 {name=l145 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 860 390 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 420 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 450 0 1 {name=l148 sig_type=std_logic lab=master_hold_up}
T {minimum: keeper} 820 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 420 0 0 {name=Nmaster_hold_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 420 0 0 {name=l149 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1120 390 0 1 {name=l150 sig_type=std_logic lab=master_hold_up}
C {lab_pin.sym} 1120 420 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 450 0 1 {name=l152 sig_type=std_logic lab=master}
T {minimum: keeper} 1080 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 420 0 0 {name=Nmaster_hold_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 420 0 0 {name=l153 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1380 390 0 1 {name=l154 sig_type=std_logic lab=master}
C {lab_pin.sym} 1380 420 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 450 0 1 {name=l156 sig_type=std_logic lab=master_hold_down}
T {minimum: keeper} 1340 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 420 0 0 {name=Nmaster_hold_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 420 0 0 {name=l157 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1640 390 0 1 {name=l158 sig_type=std_logic lab=master_hold_down}
C {lab_pin.sym} 1640 420 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 450 0 1 {name=l160 sig_type=std_logic lab=vss}
T {minimum: keeper} 1600 465 0 0 0.15 0.15 {}
T {slave latch} -300 530 0 0 0.25 0.25 {}
C {devices/nfet.sym} -200 590 0 0 {name=Nslave_pass_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 590 0 0 {name=l161 sig_type=std_logic lab=sample}
C {lab_pin.sym} -180 560 0 1 {name=l162 sig_type=std_logic lab=slave}
C {lab_pin.sym} -180 590 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 620 0 1 {name=l164 sig_type=std_logic lab=master_b}
T {minimum: latch input} -220 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 590 0 0 {name=Nslave_pass_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 590 0 0 {name=l165 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 80 560 0 1 {name=l166 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 80 590 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 620 0 1 {name=l168 sig_type=std_logic lab=slave}
T {minimum: latch input} 40 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 590 0 0 {name=Nslave_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 590 0 0 {name=l169 sig_type=std_logic lab=slave}
C {lab_pin.sym} 340 560 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 590 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 620 0 1 {name=l172 sig_type=std_logic lab=phase_ok}
T {equal to the nfet} 300 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 590 0 0 {name=Nslave_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 590 0 0 {name=l173 sig_type=std_logic lab=slave}
C {lab_pin.sym} 600 560 0 1 {name=l174 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 600 590 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 620 0 1 {name=l176 sig_type=std_logic lab=vss}
T {minimum: one logic input} 560 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 590 0 0 {name=Nslave_hold_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 590 0 0 {name=l177 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 860 560 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 590 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 620 0 1 {name=l180 sig_type=std_logic lab=slave_hold_up}
T {minimum: keeper} 820 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 590 0 0 {name=Nslave_hold_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 590 0 0 {name=l181 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1120 560 0 1 {name=l182 sig_type=std_logic lab=slave_hold_up}
C {lab_pin.sym} 1120 590 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 620 0 1 {name=l184 sig_type=std_logic lab=slave}
T {minimum: keeper} 1080 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 590 0 0 {name=Nslave_hold_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 590 0 0 {name=l185 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1380 560 0 1 {name=l186 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1380 590 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 620 0 1 {name=l188 sig_type=std_logic lab=slave_hold_down}
T {minimum: keeper} 1340 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 590 0 0 {name=Nslave_hold_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 590 0 0 {name=l189 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 1640 560 0 1 {name=l190 sig_type=std_logic lab=slave_hold_down}
C {lab_pin.sym} 1640 590 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 620 0 1 {name=l192 sig_type=std_logic lab=vss}
T {minimum: keeper} 1600 635 0 0 0.15 0.15 {}
T {wire loads} -300 700 0 0 0.25 0.25 {}
C {devices/wire.sym} -200 760 0 0 {name=Cw1}
C {lab_pin.sym} -200 740 0 1 {name=l193 sig_type=std_logic lab=delay1}
C {lab_pin.sym} -200 770 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/wire.sym} -80 760 0 0 {name=Cw2}
C {lab_pin.sym} -80 740 0 1 {name=l195 sig_type=std_logic lab=delay2}
C {lab_pin.sym} -80 770 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/wire.sym} 40 760 0 0 {name=Cw3}
C {lab_pin.sym} 40 740 0 1 {name=l197 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 40 770 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/wire.sym} 160 760 0 0 {name=Cw4}
C {lab_pin.sym} 160 740 0 1 {name=l199 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 160 770 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 760 0 0 {name=Cw5}
C {lab_pin.sym} 280 740 0 1 {name=l201 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 280 770 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/wire.sym} 400 760 0 0 {name=Cw6}
C {lab_pin.sym} 400 740 0 1 {name=l203 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 400 770 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/wire.sym} 520 760 0 0 {name=Cw7}
C {lab_pin.sym} 520 740 0 1 {name=l205 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 520 770 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/wire.sym} 640 760 0 0 {name=Cw8}
C {lab_pin.sym} 640 740 0 1 {name=l207 sig_type=std_logic lab=either_up}
C {lab_pin.sym} 640 770 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/wire.sym} 760 760 0 0 {name=Cw9}
C {lab_pin.sym} 760 740 0 1 {name=l209 sig_type=std_logic lab=margin1_down}
C {lab_pin.sym} 760 770 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/wire.sym} 880 760 0 0 {name=Cw10}
C {lab_pin.sym} 880 740 0 1 {name=l211 sig_type=std_logic lab=margin1_up}
C {lab_pin.sym} 880 770 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1000 760 0 0 {name=Cw11}
C {lab_pin.sym} 1000 740 0 1 {name=l213 sig_type=std_logic lab=margin2_down}
C {lab_pin.sym} 1000 770 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1120 760 0 0 {name=Cw12}
C {lab_pin.sym} 1120 740 0 1 {name=l215 sig_type=std_logic lab=margin2_up}
C {lab_pin.sym} 1120 770 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1240 760 0 0 {name=Cw13}
C {lab_pin.sym} 1240 740 0 1 {name=l217 sig_type=std_logic lab=margin3_down}
C {lab_pin.sym} 1240 770 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1360 760 0 0 {name=Cw14}
C {lab_pin.sym} 1360 740 0 1 {name=l219 sig_type=std_logic lab=margin3_up}
C {lab_pin.sym} 1360 770 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1480 760 0 0 {name=Cw15}
C {lab_pin.sym} 1480 740 0 1 {name=l221 sig_type=std_logic lab=margin4_down}
C {lab_pin.sym} 1480 770 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1600 760 0 0 {name=Cw16}
C {lab_pin.sym} 1600 740 0 1 {name=l223 sig_type=std_logic lab=margin4_up}
C {lab_pin.sym} 1600 770 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1720 760 0 0 {name=Cw17}
C {lab_pin.sym} 1720 740 0 1 {name=l225 sig_type=std_logic lab=master}
C {lab_pin.sym} 1720 770 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1840 760 0 0 {name=Cw18}
C {lab_pin.sym} 1840 740 0 1 {name=l227 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1840 770 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1960 760 0 0 {name=Cw19}
C {lab_pin.sym} 1960 740 0 1 {name=l229 sig_type=std_logic lab=master_hold_down}
C {lab_pin.sym} 1960 770 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2080 760 0 0 {name=Cw20}
C {lab_pin.sym} 2080 740 0 1 {name=l231 sig_type=std_logic lab=master_hold_up}
C {lab_pin.sym} 2080 770 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2200 760 0 0 {name=Cw21}
C {lab_pin.sym} 2200 740 0 1 {name=l233 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 2200 770 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2320 760 0 0 {name=Cw22}
C {lab_pin.sym} 2320 740 0 1 {name=l235 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 2320 770 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2440 760 0 0 {name=Cw23}
C {lab_pin.sym} 2440 740 0 1 {name=l237 sig_type=std_logic lab=replica1_down}
C {lab_pin.sym} 2440 770 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2560 760 0 0 {name=Cw24}
C {lab_pin.sym} 2560 740 0 1 {name=l239 sig_type=std_logic lab=replica1_up}
C {lab_pin.sym} 2560 770 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2680 760 0 0 {name=Cw25}
C {lab_pin.sym} 2680 740 0 1 {name=l241 sig_type=std_logic lab=sample}
C {lab_pin.sym} 2680 770 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2800 760 0 0 {name=Cw26}
C {lab_pin.sym} 2800 740 0 1 {name=l243 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 2800 770 0 1 {name=l244 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2920 760 0 0 {name=Cw27}
C {lab_pin.sym} 2920 740 0 1 {name=l245 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2920 770 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3040 760 0 0 {name=Cw28}
C {lab_pin.sym} 3040 740 0 1 {name=l247 sig_type=std_logic lab=slave_hold_down}
C {lab_pin.sym} 3040 770 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3160 760 0 0 {name=Cw29}
C {lab_pin.sym} 3160 740 0 1 {name=l249 sig_type=std_logic lab=slave_hold_up}
C {lab_pin.sym} 3160 770 0 1 {name=l250 sig_type=std_logic lab=vss}
