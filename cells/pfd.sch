v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} -300 -470 0 0 0.4 0.4 {}
T {upb and dnb take an always-on pass gate where up and dn take the state inverter,
so each pair crosses near mid-swing for the pump's steering switches.} -300 -425 0 0 0.2 0.2 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {opin.sym} -400 -300 0 0 {name=p4 lab=up}
C {opin.sym} -400 -280 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -260 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=vss}
T {ref arming latch} -300 -320 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -260 0 0 {name=Nref_arm_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -260 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -180 -290 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l4 sig_type=std_logic lab=ref_arm_up}
T {minimum: latch node} -220 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 -260 0 0 {name=Nref_arm_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 -260 0 0 {name=l5 sig_type=std_logic lab=ref_arm_b}
C {lab_pin.sym} 80 -290 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -260 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -230 0 1 {name=l8 sig_type=std_logic lab=ref_arm_up}
T {minimum: keeper} 40 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -260 0 0 {name=Nref_arm_p3 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 -260 0 0 {name=l9 sig_type=std_logic lab=clear}
C {lab_pin.sym} 340 -290 0 1 {name=l10 sig_type=std_logic lab=ref_arm_up}
C {lab_pin.sym} 340 -260 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -230 0 1 {name=l12 sig_type=std_logic lab=ref_arm}
T {twice: series with the pair} 300 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -260 0 0 {name=Nref_arm_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 -260 0 0 {name=l13 sig_type=std_logic lab=ref}
C {lab_pin.sym} 600 -290 0 1 {name=l14 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 600 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -230 0 1 {name=l16 sig_type=std_logic lab=ref_arm_down}
T {twice: series pair} 560 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 -260 0 0 {name=Nref_arm_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 -260 0 0 {name=l17 sig_type=std_logic lab=ref_arm_b}
C {lab_pin.sym} 860 -290 0 1 {name=l18 sig_type=std_logic lab=ref_arm_down}
C {lab_pin.sym} 860 -260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -230 0 1 {name=l20 sig_type=std_logic lab=vss}
T {twice: series pair} 820 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 -260 0 0 {name=Nref_arm_n3 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 -260 0 0 {name=l21 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1120 -290 0 1 {name=l22 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 1120 -260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum: clears a small node} 1080 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 -260 0 0 {name=Nref_arm_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 -260 0 0 {name=l25 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 1380 -290 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -260 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -230 0 1 {name=l28 sig_type=std_logic lab=ref_arm_b}
T {equal to the nfet} 1340 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 -260 0 0 {name=Nref_arm_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 -260 0 0 {name=l29 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 1640 -290 0 1 {name=l30 sig_type=std_logic lab=ref_arm_b}
C {lab_pin.sym} 1640 -260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -230 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum: feedback only} 1600 -215 0 0 0.15 0.15 {}
T {ref set gate} -300 -150 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -90 0 0 {name=Nref_set_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -90 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_pin.sym} -180 -120 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l36 sig_type=std_logic lab=ref_set_b}
T {minimum: returns between edges} -220 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 -90 0 0 {name=Nref_set_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 -90 0 0 {name=l37 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 80 -120 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -90 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -60 0 1 {name=l40 sig_type=std_logic lab=ref_set_b}
T {minimum: returns between edges} 40 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -90 0 0 {name=Nref_set_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 -90 0 0 {name=l41 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 -120 0 1 {name=l42 sig_type=std_logic lab=ref_set_b}
C {lab_pin.sym} 340 -90 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -60 0 1 {name=l44 sig_type=std_logic lab=ref_set_down}
T {twice: fast set edge through the stack} 300 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -90 0 0 {name=Nref_set_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 -90 0 0 {name=l45 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 600 -120 0 1 {name=l46 sig_type=std_logic lab=ref_set_down}
C {lab_pin.sym} 600 -90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -60 0 1 {name=l48 sig_type=std_logic lab=vss}
T {twice: fast set edge through the stack} 560 -45 0 0 0.15 0.15 {}
T {ref state latch} -300 20 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 80 0 0 {name=Nref_state_p1 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 80 0 0 {name=l49 sig_type=std_logic lab=ref_set_b}
C {lab_pin.sym} -180 50 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 110 0 1 {name=l52 sig_type=std_logic lab=ref_state_up}
T {twice: sets the state edge} -220 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 80 0 0 {name=Nref_state_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 80 0 0 {name=l53 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 80 50 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 80 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 110 0 1 {name=l56 sig_type=std_logic lab=ref_state_up}
T {minimum: keeper} 40 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 80 0 0 {name=Nref_state_p3 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 80 0 0 {name=l57 sig_type=std_logic lab=clear}
C {lab_pin.sym} 340 50 0 1 {name=l58 sig_type=std_logic lab=ref_state_up}
C {lab_pin.sym} 340 80 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 110 0 1 {name=l60 sig_type=std_logic lab=ref_state}
T {twice: series with the set device} 300 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 80 0 0 {name=Nref_state_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 80 0 0 {name=l61 sig_type=std_logic lab=ref_set_b}
C {lab_pin.sym} 600 50 0 1 {name=l62 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 600 80 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 110 0 1 {name=l64 sig_type=std_logic lab=ref_state_down}
T {minimum: keeper stack} 560 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 80 0 0 {name=Nref_state_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 80 0 0 {name=l65 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 860 50 0 1 {name=l66 sig_type=std_logic lab=ref_state_down}
C {lab_pin.sym} 860 80 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 110 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum: keeper stack} 820 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 80 0 0 {name=Nref_state_n3 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1080 80 0 0 {name=l69 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1120 50 0 1 {name=l70 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1120 80 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 110 0 1 {name=l72 sig_type=std_logic lab=vss}
T {twice: sets the reset edge} 1080 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 80 0 0 {name=Nref_state_inv_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1340 80 0 0 {name=l73 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1380 50 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 80 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 110 0 1 {name=l76 sig_type=std_logic lab=ref_state_b}
T {equal to the nfet} 1340 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 80 0 0 {name=Nref_state_inv_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1600 80 0 0 {name=l77 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1640 50 0 1 {name=l78 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 1640 80 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 110 0 1 {name=l80 sig_type=std_logic lab=vss}
T {feeds the output stage} 1600 125 0 0 0.15 0.15 {}
T {up drivers} -300 190 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 250 0 0 {name=Nup_inv_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 250 0 0 {name=l81 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} -180 220 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 250 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 280 0 1 {name=l84 sig_type=std_logic lab=up}
T {equal to the nfet} -220 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 250 0 0 {name=Nup_inv_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 250 0 0 {name=l85 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 80 220 0 1 {name=l86 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 250 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 280 0 1 {name=l88 sig_type=std_logic lab=vss}
T {2 fF of pump switch and the lock window} 40 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 250 0 0 {name=Nref_pass_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 250 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 220 0 1 {name=l90 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 340 250 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 280 0 1 {name=l92 sig_type=std_logic lab=ref_state}
T {always on: matches one inverter delay} 300 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 250 0 0 {name=Nref_pass_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 250 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 220 0 1 {name=l94 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 600 250 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 1 {name=l96 sig_type=std_logic lab=ref_pass}
T {always on: pairs with the nfet} 560 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 250 0 0 {name=Nupb_inv_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 250 0 0 {name=l97 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 860 220 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 250 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 280 0 1 {name=l100 sig_type=std_logic lab=upb}
T {equal to the nfet} 820 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 250 0 0 {name=Nupb_inv_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1080 250 0 0 {name=l101 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 1120 220 0 1 {name=l102 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1120 250 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same load as the true output} 1080 295 0 0 0.15 0.15 {}
T {div arming latch} -300 360 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 420 0 0 {name=Ndiv_arm_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 420 0 0 {name=l105 sig_type=std_logic lab=div}
C {lab_pin.sym} -180 390 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 420 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 450 0 1 {name=l108 sig_type=std_logic lab=div_arm_up}
T {minimum: latch node} -220 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 420 0 0 {name=Ndiv_arm_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 420 0 0 {name=l109 sig_type=std_logic lab=div_arm_b}
C {lab_pin.sym} 80 390 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 420 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 450 0 1 {name=l112 sig_type=std_logic lab=div_arm_up}
T {minimum: keeper} 40 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 420 0 0 {name=Ndiv_arm_p3 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 420 0 0 {name=l113 sig_type=std_logic lab=clear}
C {lab_pin.sym} 340 390 0 1 {name=l114 sig_type=std_logic lab=div_arm_up}
C {lab_pin.sym} 340 420 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 450 0 1 {name=l116 sig_type=std_logic lab=div_arm}
T {twice: series with the pair} 300 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 420 0 0 {name=Ndiv_arm_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 420 0 0 {name=l117 sig_type=std_logic lab=div}
C {lab_pin.sym} 600 390 0 1 {name=l118 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 600 420 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 450 0 1 {name=l120 sig_type=std_logic lab=div_arm_down}
T {twice: series pair} 560 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 420 0 0 {name=Ndiv_arm_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 420 0 0 {name=l121 sig_type=std_logic lab=div_arm_b}
C {lab_pin.sym} 860 390 0 1 {name=l122 sig_type=std_logic lab=div_arm_down}
C {lab_pin.sym} 860 420 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 450 0 1 {name=l124 sig_type=std_logic lab=vss}
T {twice: series pair} 820 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 420 0 0 {name=Ndiv_arm_n3 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 420 0 0 {name=l125 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1120 390 0 1 {name=l126 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 1120 420 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 450 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum: clears a small node} 1080 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 420 0 0 {name=Ndiv_arm_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 420 0 0 {name=l129 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 1380 390 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 420 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 450 0 1 {name=l132 sig_type=std_logic lab=div_arm_b}
T {equal to the nfet} 1340 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 420 0 0 {name=Ndiv_arm_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 420 0 0 {name=l133 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 1640 390 0 1 {name=l134 sig_type=std_logic lab=div_arm_b}
C {lab_pin.sym} 1640 420 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 450 0 1 {name=l136 sig_type=std_logic lab=vss}
T {minimum: feedback only} 1600 465 0 0 0.15 0.15 {}
T {div set gate} -300 530 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 590 0 0 {name=Ndiv_set_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 590 0 0 {name=l137 sig_type=std_logic lab=div}
C {lab_pin.sym} -180 560 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 590 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 620 0 1 {name=l140 sig_type=std_logic lab=div_set_b}
T {minimum: returns between edges} -220 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 590 0 0 {name=Ndiv_set_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 590 0 0 {name=l141 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 80 560 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 590 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 620 0 1 {name=l144 sig_type=std_logic lab=div_set_b}
T {minimum: returns between edges} 40 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 590 0 0 {name=Ndiv_set_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 590 0 0 {name=l145 sig_type=std_logic lab=div}
C {lab_pin.sym} 340 560 0 1 {name=l146 sig_type=std_logic lab=div_set_b}
C {lab_pin.sym} 340 590 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 620 0 1 {name=l148 sig_type=std_logic lab=div_set_down}
T {twice: fast set edge through the stack} 300 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 590 0 0 {name=Ndiv_set_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 590 0 0 {name=l149 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 600 560 0 1 {name=l150 sig_type=std_logic lab=div_set_down}
C {lab_pin.sym} 600 590 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 620 0 1 {name=l152 sig_type=std_logic lab=vss}
T {twice: fast set edge through the stack} 560 635 0 0 0.15 0.15 {}
T {div state latch} -300 700 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 760 0 0 {name=Ndiv_state_p1 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 760 0 0 {name=l153 sig_type=std_logic lab=div_set_b}
C {lab_pin.sym} -180 730 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 760 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 790 0 1 {name=l156 sig_type=std_logic lab=div_state_up}
T {twice: sets the state edge} -220 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 760 0 0 {name=Ndiv_state_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 760 0 0 {name=l157 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 80 730 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 760 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 790 0 1 {name=l160 sig_type=std_logic lab=div_state_up}
T {minimum: keeper} 40 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 760 0 0 {name=Ndiv_state_p3 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 760 0 0 {name=l161 sig_type=std_logic lab=clear}
C {lab_pin.sym} 340 730 0 1 {name=l162 sig_type=std_logic lab=div_state_up}
C {lab_pin.sym} 340 760 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 790 0 1 {name=l164 sig_type=std_logic lab=div_state}
T {twice: series with the set device} 300 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 760 0 0 {name=Ndiv_state_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 760 0 0 {name=l165 sig_type=std_logic lab=div_set_b}
C {lab_pin.sym} 600 730 0 1 {name=l166 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 600 760 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 790 0 1 {name=l168 sig_type=std_logic lab=div_state_down}
T {minimum: keeper stack} 560 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 760 0 0 {name=Ndiv_state_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 760 0 0 {name=l169 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 860 730 0 1 {name=l170 sig_type=std_logic lab=div_state_down}
C {lab_pin.sym} 860 760 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 790 0 1 {name=l172 sig_type=std_logic lab=vss}
T {minimum: keeper stack} 820 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 760 0 0 {name=Ndiv_state_n3 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1080 760 0 0 {name=l173 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1120 730 0 1 {name=l174 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1120 760 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 790 0 1 {name=l176 sig_type=std_logic lab=vss}
T {twice: sets the reset edge} 1080 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 760 0 0 {name=Ndiv_state_inv_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1340 760 0 0 {name=l177 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1380 730 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 760 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 790 0 1 {name=l180 sig_type=std_logic lab=div_state_b}
T {equal to the nfet} 1340 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 760 0 0 {name=Ndiv_state_inv_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1600 760 0 0 {name=l181 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1640 730 0 1 {name=l182 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 1640 760 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 790 0 1 {name=l184 sig_type=std_logic lab=vss}
T {feeds the output stage} 1600 805 0 0 0.15 0.15 {}
T {dn drivers} -300 870 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 930 0 0 {name=Ndn_inv_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 930 0 0 {name=l185 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} -180 900 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 930 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 960 0 1 {name=l188 sig_type=std_logic lab=dn}
T {equal to the nfet} -220 975 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 930 0 0 {name=Ndn_inv_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 930 0 0 {name=l189 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 80 900 0 1 {name=l190 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 930 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 960 0 1 {name=l192 sig_type=std_logic lab=vss}
T {2 fF of pump switch and the lock window} 40 975 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 930 0 0 {name=Ndiv_pass_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 930 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 900 0 1 {name=l194 sig_type=std_logic lab=div_pass}
C {lab_pin.sym} 340 930 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 960 0 1 {name=l196 sig_type=std_logic lab=div_state}
T {always on: matches one inverter delay} 300 975 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 930 0 0 {name=Ndiv_pass_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 930 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 900 0 1 {name=l198 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 600 930 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 960 0 1 {name=l200 sig_type=std_logic lab=div_pass}
T {always on: pairs with the nfet} 560 975 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 930 0 0 {name=Ndnb_inv_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 930 0 0 {name=l201 sig_type=std_logic lab=div_pass}
C {lab_pin.sym} 860 900 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 930 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 960 0 1 {name=l204 sig_type=std_logic lab=dnb}
T {equal to the nfet} 820 975 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 930 0 0 {name=Ndnb_inv_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1080 930 0 0 {name=l205 sig_type=std_logic lab=div_pass}
C {lab_pin.sym} 1120 900 0 1 {name=l206 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1120 930 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l208 sig_type=std_logic lab=vss}
T {same load as the true output} 1080 975 0 0 0.15 0.15 {}
T {reset detect} -300 1040 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 1100 0 0 {name=Ndetect_p1 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 1100 0 0 {name=l209 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} -180 1070 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1100 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1130 0 1 {name=l212 sig_type=std_logic lab=detect_up}
T {twice: series pair starts the reset} -220 1145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 1100 0 0 {name=Ndetect_p2 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 1100 0 0 {name=l213 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 80 1070 0 1 {name=l214 sig_type=std_logic lab=detect_up}
C {lab_pin.sym} 80 1100 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1130 0 1 {name=l216 sig_type=std_logic lab=clear_early}
T {twice: series pair starts the reset} 40 1145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 1100 0 0 {name=Ndetect_p3 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 1100 0 0 {name=l217 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 1070 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1100 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1130 0 1 {name=l220 sig_type=std_logic lab=clear_early}
T {minimum: holds reset while disabled} 300 1145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 1100 0 0 {name=Ndetect_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 1100 0 0 {name=l221 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 600 1070 0 1 {name=l222 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} 600 1100 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1130 0 1 {name=l224 sig_type=std_logic lab=detect_down}
T {minimum: part of the reset delay} 560 1145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 1100 0 0 {name=Ndetect_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 1100 0 0 {name=l225 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 860 1070 0 1 {name=l226 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} 860 1100 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1130 0 1 {name=l228 sig_type=std_logic lab=detect_down}
T {minimum: part of the reset delay} 820 1145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 1100 0 0 {name=Ndetect_n3 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 1100 0 0 {name=l229 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 1070 0 1 {name=l230 sig_type=std_logic lab=detect_down}
C {lab_pin.sym} 1120 1100 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1130 0 1 {name=l232 sig_type=std_logic lab=vss}
T {minimum: in series with the pair} 1080 1145 0 0 0.15 0.15 {}
T {reset delay} -300 1210 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 1270 0 0 {name=Nreset1_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 1270 0 0 {name=l233 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} -180 1240 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1270 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1300 0 1 {name=l236 sig_type=std_logic lab=reset1_up}
T {stacked pair: slow edge} -220 1315 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 1270 0 0 {name=Nreset1_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 1270 0 0 {name=l237 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} 80 1240 0 1 {name=l238 sig_type=std_logic lab=reset1_up}
C {lab_pin.sym} 80 1270 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1300 0 1 {name=l240 sig_type=std_logic lab=clear_1}
T {equal to the stack} 40 1315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1270 0 0 {name=Nreset1_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 1270 0 0 {name=l241 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} 340 1240 0 1 {name=l242 sig_type=std_logic lab=reset1_down}
C {lab_pin.sym} 340 1270 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l244 sig_type=std_logic lab=vss}
T {stacked pair: most of the overlap} 300 1315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 1270 0 0 {name=Nreset1_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 1270 0 0 {name=l245 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} 600 1240 0 1 {name=l246 sig_type=std_logic lab=clear_1}
C {lab_pin.sym} 600 1270 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1300 0 1 {name=l248 sig_type=std_logic lab=reset1_down}
T {equal to the stack} 560 1315 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 1270 0 0 {name=Nreset2_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 1270 0 0 {name=l249 sig_type=std_logic lab=clear_1}
C {lab_pin.sym} 860 1240 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1270 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1300 0 1 {name=l252 sig_type=std_logic lab=clear}
T {equal to the nfet} 820 1315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 1270 0 0 {name=Nreset2_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 1270 0 0 {name=l253 sig_type=std_logic lab=clear_1}
C {lab_pin.sym} 1120 1240 0 1 {name=l254 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1120 1270 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1300 0 1 {name=l256 sig_type=std_logic lab=vss}
T {minimum: the slow clear edge is wanted} 1080 1315 0 0 0.15 0.15 {}
T {wire loads} -300 1380 0 0 0.25 0.25 {}
C {devices/wire.sym} -200 1440 0 0 {name=Cw1}
C {lab_pin.sym} -200 1420 0 1 {name=l257 sig_type=std_logic lab=clear}
C {lab_pin.sym} -200 1450 0 1 {name=l258 sig_type=std_logic lab=vss}
C {devices/wire.sym} -80 1440 0 0 {name=Cw2}
C {lab_pin.sym} -80 1420 0 1 {name=l259 sig_type=std_logic lab=clear_1}
C {lab_pin.sym} -80 1450 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/wire.sym} 40 1440 0 0 {name=Cw3}
C {lab_pin.sym} 40 1420 0 1 {name=l261 sig_type=std_logic lab=clear_early}
C {lab_pin.sym} 40 1450 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/wire.sym} 160 1440 0 0 {name=Cw4}
C {lab_pin.sym} 160 1420 0 1 {name=l263 sig_type=std_logic lab=detect_down}
C {lab_pin.sym} 160 1450 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 1440 0 0 {name=Cw5}
C {lab_pin.sym} 280 1420 0 1 {name=l265 sig_type=std_logic lab=detect_up}
C {lab_pin.sym} 280 1450 0 1 {name=l266 sig_type=std_logic lab=vss}
C {devices/wire.sym} 400 1440 0 0 {name=Cw6}
C {lab_pin.sym} 400 1420 0 1 {name=l267 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 400 1450 0 1 {name=l268 sig_type=std_logic lab=vss}
C {devices/wire.sym} 520 1440 0 0 {name=Cw7}
C {lab_pin.sym} 520 1420 0 1 {name=l269 sig_type=std_logic lab=div_arm_b}
C {lab_pin.sym} 520 1450 0 1 {name=l270 sig_type=std_logic lab=vss}
C {devices/wire.sym} 640 1440 0 0 {name=Cw8}
C {lab_pin.sym} 640 1420 0 1 {name=l271 sig_type=std_logic lab=div_arm_down}
C {lab_pin.sym} 640 1450 0 1 {name=l272 sig_type=std_logic lab=vss}
C {devices/wire.sym} 760 1440 0 0 {name=Cw9}
C {lab_pin.sym} 760 1420 0 1 {name=l273 sig_type=std_logic lab=div_arm_up}
C {lab_pin.sym} 760 1450 0 1 {name=l274 sig_type=std_logic lab=vss}
C {devices/wire.sym} 880 1440 0 0 {name=Cw10}
C {lab_pin.sym} 880 1420 0 1 {name=l275 sig_type=std_logic lab=div_pass}
C {lab_pin.sym} 880 1450 0 1 {name=l276 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1000 1440 0 0 {name=Cw11}
C {lab_pin.sym} 1000 1420 0 1 {name=l277 sig_type=std_logic lab=div_set_b}
C {lab_pin.sym} 1000 1450 0 1 {name=l278 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1120 1440 0 0 {name=Cw12}
C {lab_pin.sym} 1120 1420 0 1 {name=l279 sig_type=std_logic lab=div_set_down}
C {lab_pin.sym} 1120 1450 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1240 1440 0 0 {name=Cw13}
C {lab_pin.sym} 1240 1420 0 1 {name=l281 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1240 1450 0 1 {name=l282 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1360 1440 0 0 {name=Cw14}
C {lab_pin.sym} 1360 1420 0 1 {name=l283 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 1360 1450 0 1 {name=l284 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1480 1440 0 0 {name=Cw15}
C {lab_pin.sym} 1480 1420 0 1 {name=l285 sig_type=std_logic lab=div_state_down}
C {lab_pin.sym} 1480 1450 0 1 {name=l286 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1600 1440 0 0 {name=Cw16}
C {lab_pin.sym} 1600 1420 0 1 {name=l287 sig_type=std_logic lab=div_state_up}
C {lab_pin.sym} 1600 1450 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1720 1440 0 0 {name=Cw17}
C {lab_pin.sym} 1720 1420 0 1 {name=l289 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1720 1450 0 1 {name=l290 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1840 1440 0 0 {name=Cw18}
C {lab_pin.sym} 1840 1420 0 1 {name=l291 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1840 1450 0 1 {name=l292 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1960 1440 0 0 {name=Cw19}
C {lab_pin.sym} 1960 1420 0 1 {name=l293 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 1960 1450 0 1 {name=l294 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2080 1440 0 0 {name=Cw20}
C {lab_pin.sym} 2080 1420 0 1 {name=l295 sig_type=std_logic lab=ref_arm_b}
C {lab_pin.sym} 2080 1450 0 1 {name=l296 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2200 1440 0 0 {name=Cw21}
C {lab_pin.sym} 2200 1420 0 1 {name=l297 sig_type=std_logic lab=ref_arm_down}
C {lab_pin.sym} 2200 1450 0 1 {name=l298 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2320 1440 0 0 {name=Cw22}
C {lab_pin.sym} 2320 1420 0 1 {name=l299 sig_type=std_logic lab=ref_arm_up}
C {lab_pin.sym} 2320 1450 0 1 {name=l300 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2440 1440 0 0 {name=Cw23}
C {lab_pin.sym} 2440 1420 0 1 {name=l301 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 2440 1450 0 1 {name=l302 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2560 1440 0 0 {name=Cw24}
C {lab_pin.sym} 2560 1420 0 1 {name=l303 sig_type=std_logic lab=ref_set_b}
C {lab_pin.sym} 2560 1450 0 1 {name=l304 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2680 1440 0 0 {name=Cw25}
C {lab_pin.sym} 2680 1420 0 1 {name=l305 sig_type=std_logic lab=ref_set_down}
C {lab_pin.sym} 2680 1450 0 1 {name=l306 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2800 1440 0 0 {name=Cw26}
C {lab_pin.sym} 2800 1420 0 1 {name=l307 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 2800 1450 0 1 {name=l308 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2920 1440 0 0 {name=Cw27}
C {lab_pin.sym} 2920 1420 0 1 {name=l309 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 2920 1450 0 1 {name=l310 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3040 1440 0 0 {name=Cw28}
C {lab_pin.sym} 3040 1420 0 1 {name=l311 sig_type=std_logic lab=ref_state_down}
C {lab_pin.sym} 3040 1450 0 1 {name=l312 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3160 1440 0 0 {name=Cw29}
C {lab_pin.sym} 3160 1420 0 1 {name=l313 sig_type=std_logic lab=ref_state_up}
C {lab_pin.sym} 3160 1450 0 1 {name=l314 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3280 1440 0 0 {name=Cw30}
C {lab_pin.sym} 3280 1420 0 1 {name=l315 sig_type=std_logic lab=reset1_down}
C {lab_pin.sym} 3280 1450 0 1 {name=l316 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3400 1440 0 0 {name=Cw31}
C {lab_pin.sym} 3400 1420 0 1 {name=l317 sig_type=std_logic lab=reset1_up}
C {lab_pin.sym} 3400 1450 0 1 {name=l318 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3520 1440 0 0 {name=Cw32}
C {lab_pin.sym} 3520 1420 0 1 {name=l319 sig_type=std_logic lab=up}
C {lab_pin.sym} 3520 1450 0 1 {name=l320 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3640 1440 0 0 {name=Cw33}
C {lab_pin.sym} 3640 1420 0 1 {name=l321 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3640 1450 0 1 {name=l322 sig_type=std_logic lab=vss}
