v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} -300 -470 0 0 0.4 0.4 {}
T {upb and dnb come from the keeper inverter, one stage behind up and dn, whose drivers have a fin less,
so each pair crosses near mid-swing. The arm nodes are dynamic only while their clock is high.
With en low both flip-flops are cleared and force_up or force_dn turns its pump side on. The force devices
sit at the rail end of each stack and are on in operation, so the state nodes see the same gates as before.} -300 -425 0 0 0.2 0.2 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -300 0 0 {name=p10 lab=force_up}
C {ipin.sym} -400 -280 0 0 {name=p11 lab=force_dn}
C {opin.sym} -400 -260 0 0 {name=p4 lab=up}
C {opin.sym} -400 -240 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -220 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -200 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
T {ref flip-flop} -300 -320 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -260 0 0 {name=Nref_arm_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -260 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -180 -290 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l4 sig_type=std_logic lab=ref_arm}
T {minimum: recharges in half a period} -220 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 -260 0 0 {name=Nref_arm_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 -260 0 0 {name=l5 sig_type=std_logic lab=clear}
C {lab_pin.sym} 80 -290 0 1 {name=l6 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 80 -260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {twice: wins over the arming pfet} 40 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -260 0 0 {name=Nref_set_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 -260 0 0 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 -290 0 1 {name=l10 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 340 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -230 0 1 {name=l12 sig_type=std_logic lab=ref_set_down}
T {twice: fast set through the stack} 300 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -260 0 0 {name=Nref_set_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 -260 0 0 {name=l13 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 600 -290 0 1 {name=l14 sig_type=std_logic lab=ref_set_down}
C {lab_pin.sym} 600 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {twice: fast set through the stack} 560 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 -260 0 0 {name=Nref_clear_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 -260 0 0 {name=l17 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 860 -290 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -260 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -230 0 1 {name=l20 sig_type=std_logic lab=ref_state_b}
T {twice: wins over the keeper} 820 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 -260 0 0 {name=Nref_keep_p model=pmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1080 -260 0 0 {name=l21 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1120 -290 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -260 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -230 0 1 {name=l24 sig_type=std_logic lab=ref_state_b}
T {rvt: weak keeper} 1080 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 -260 0 0 {name=Nref_keep_n model=nmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1340 -260 0 0 {name=l25 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1380 -290 0 1 {name=l26 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 1380 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -230 0 1 {name=l28 sig_type=std_logic lab=vss}
T {rvt: weak keeper} 1340 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1620 -260 0 0 {name=Nref_state_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 -260 0 0 {name=l29 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 1640 -290 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -260 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -230 0 1 {name=l32 sig_type=std_logic lab=ref_state}
T {minimum: keeper and upb gates} 1600 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 -260 0 0 {name=Nref_state_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1860 -260 0 0 {name=l33 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 1900 -290 0 1 {name=l34 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1900 -260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -230 0 1 {name=l36 sig_type=std_logic lab=vss}
T {twice: upb rises with the falling output} 1860 -215 0 0 0.15 0.15 {}
T {up drivers} -300 -150 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -90 0 0 {name=Nup_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 -90 0 0 {name=l1001 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} -180 -120 0 1 {name=l1002 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l1003 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l1004 sig_type=std_logic lab=up}
T {equal to the nfet} -220 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 -90 0 0 {name=Nup_force_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 -90 0 0 {name=l1005 sig_type=std_logic lab=force_up_b}
C {lab_pin.sym} 80 -120 0 1 {name=l1006 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -90 0 1 {name=l1007 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -60 0 1 {name=l1008 sig_type=std_logic lab=up}
T {minimum: static, least drain load} 40 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -90 0 0 {name=Nup_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 -90 0 0 {name=l1009 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 340 -120 0 1 {name=l1010 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 -90 0 1 {name=l1011 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -60 0 1 {name=l1012 sig_type=std_logic lab=up_stack}
T {2 fF of pump switch and the lock window} 300 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -90 0 0 {name=Nup_force_n model=nmos_lvt nfin=12 nf=1}
C {lab_pin.sym} 560 -90 0 0 {name=l1013 sig_type=std_logic lab=force_up_b}
C {lab_pin.sym} 600 -120 0 1 {name=l1014 sig_type=std_logic lab=up_stack}
C {lab_pin.sym} 600 -90 0 1 {name=l1015 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -60 0 1 {name=l1016 sig_type=std_logic lab=vss}
T {wide: the stack falls as one nfet} 560 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 -90 0 0 {name=Nupb_force_p model=pmos_lvt nfin=12 nf=1}
C {lab_pin.sym} 820 -90 0 0 {name=l1017 sig_type=std_logic lab=force_up}
C {lab_pin.sym} 860 -120 0 1 {name=l1018 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -90 0 1 {name=l1019 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -60 0 1 {name=l1020 sig_type=std_logic lab=upb_stack}
T {wide: the stack rises as one pfet} 820 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 -90 0 0 {name=Nupb_p model=pmos_lvt nfin=3 nf=1}
C {lab_pin.sym} 1080 -90 0 0 {name=l1021 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1120 -120 0 1 {name=l1022 sig_type=std_logic lab=upb_stack}
C {lab_pin.sym} 1120 -90 0 1 {name=l1023 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -60 0 1 {name=l1024 sig_type=std_logic lab=upb}
T {equal to the nfet} 1080 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 -90 0 0 {name=Nupb_n model=nmos_lvt nfin=3 nf=1}
C {lab_pin.sym} 1340 -90 0 0 {name=l1025 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1380 -120 0 1 {name=l1026 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1380 -90 0 1 {name=l1027 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -60 0 1 {name=l1028 sig_type=std_logic lab=vss}
T {a fin more: catches up one stage} 1340 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 -90 0 0 {name=Nupb_force_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 -90 0 0 {name=l1029 sig_type=std_logic lab=force_up}
C {lab_pin.sym} 1640 -120 0 1 {name=l1030 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1640 -90 0 1 {name=l1031 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -60 0 1 {name=l1032 sig_type=std_logic lab=vss}
T {minimum: static, least drain load} 1600 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1880 -90 0 0 {name=Nup_force_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 -90 0 0 {name=l1033 sig_type=std_logic lab=force_up}
C {lab_pin.sym} 1900 -120 0 1 {name=l1034 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -90 0 1 {name=l1035 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -60 0 1 {name=l1036 sig_type=std_logic lab=force_up_b}
T {minimum: static in operation} 1860 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2140 -90 0 0 {name=Nup_force_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2120 -90 0 0 {name=l1037 sig_type=std_logic lab=force_up}
C {lab_pin.sym} 2160 -120 0 1 {name=l1038 sig_type=std_logic lab=force_up_b}
C {lab_pin.sym} 2160 -90 0 1 {name=l1039 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -60 0 1 {name=l1040 sig_type=std_logic lab=vss}
T {minimum: static in operation} 2120 -45 0 0 0.15 0.15 {}
T {div flip-flop} -300 20 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 80 0 0 {name=Ndiv_arm_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 80 0 0 {name=l53 sig_type=std_logic lab=div}
C {lab_pin.sym} -180 50 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 110 0 1 {name=l56 sig_type=std_logic lab=div_arm}
T {minimum: recharges in half a period} -220 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 80 0 0 {name=Ndiv_arm_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 80 0 0 {name=l57 sig_type=std_logic lab=clear}
C {lab_pin.sym} 80 50 0 1 {name=l58 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 80 80 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 110 0 1 {name=l60 sig_type=std_logic lab=vss}
T {twice: wins over the arming pfet} 40 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 80 0 0 {name=Ndiv_set_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 80 0 0 {name=l61 sig_type=std_logic lab=div}
C {lab_pin.sym} 340 50 0 1 {name=l62 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 340 80 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 110 0 1 {name=l64 sig_type=std_logic lab=div_set_down}
T {twice: fast set through the stack} 300 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 80 0 0 {name=Ndiv_set_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 80 0 0 {name=l65 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 600 50 0 1 {name=l66 sig_type=std_logic lab=div_set_down}
C {lab_pin.sym} 600 80 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 110 0 1 {name=l68 sig_type=std_logic lab=vss}
T {twice: fast set through the stack} 560 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 80 0 0 {name=Ndiv_clear_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 80 0 0 {name=l69 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 860 50 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 80 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 110 0 1 {name=l72 sig_type=std_logic lab=div_state_b}
T {twice: wins over the keeper} 820 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 80 0 0 {name=Ndiv_keep_p model=pmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1080 80 0 0 {name=l73 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1120 50 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 80 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l76 sig_type=std_logic lab=div_state_b}
T {rvt: weak keeper} 1080 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 80 0 0 {name=Ndiv_keep_n model=nmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1340 80 0 0 {name=l77 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1380 50 0 1 {name=l78 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 1380 80 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 110 0 1 {name=l80 sig_type=std_logic lab=vss}
T {rvt: weak keeper} 1340 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1620 80 0 0 {name=Ndiv_state_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 80 0 0 {name=l81 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 1640 50 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 80 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 110 0 1 {name=l84 sig_type=std_logic lab=div_state}
T {minimum: keeper and dnb gates} 1600 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 80 0 0 {name=Ndiv_state_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1860 80 0 0 {name=l85 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 1900 50 0 1 {name=l86 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1900 80 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 110 0 1 {name=l88 sig_type=std_logic lab=vss}
T {twice: dnb rises with the falling output} 1860 125 0 0 0.15 0.15 {}
T {dn drivers} -300 190 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 250 0 0 {name=Ndn_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 250 0 0 {name=l1041 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} -180 220 0 1 {name=l1042 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 250 0 1 {name=l1043 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 280 0 1 {name=l1044 sig_type=std_logic lab=dn}
T {equal to the nfet} -220 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 250 0 0 {name=Ndn_force_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 250 0 0 {name=l1045 sig_type=std_logic lab=force_dn_b}
C {lab_pin.sym} 80 220 0 1 {name=l1046 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 250 0 1 {name=l1047 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 280 0 1 {name=l1048 sig_type=std_logic lab=dn}
T {minimum: static, least drain load} 40 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 250 0 0 {name=Ndn_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 250 0 0 {name=l1049 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 340 220 0 1 {name=l1050 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 250 0 1 {name=l1051 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 280 0 1 {name=l1052 sig_type=std_logic lab=dn_stack}
T {2 fF of pump switch and the lock window} 300 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 250 0 0 {name=Ndn_force_n model=nmos_lvt nfin=12 nf=1}
C {lab_pin.sym} 560 250 0 0 {name=l1053 sig_type=std_logic lab=force_dn_b}
C {lab_pin.sym} 600 220 0 1 {name=l1054 sig_type=std_logic lab=dn_stack}
C {lab_pin.sym} 600 250 0 1 {name=l1055 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 280 0 1 {name=l1056 sig_type=std_logic lab=vss}
T {wide: the stack falls as one nfet} 560 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 250 0 0 {name=Ndnb_force_p model=pmos_lvt nfin=12 nf=1}
C {lab_pin.sym} 820 250 0 0 {name=l1057 sig_type=std_logic lab=force_dn}
C {lab_pin.sym} 860 220 0 1 {name=l1058 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 250 0 1 {name=l1059 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 280 0 1 {name=l1060 sig_type=std_logic lab=dnb_stack}
T {wide: the stack rises as one pfet} 820 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 250 0 0 {name=Ndnb_p model=pmos_lvt nfin=3 nf=1}
C {lab_pin.sym} 1080 250 0 0 {name=l1061 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1120 220 0 1 {name=l1062 sig_type=std_logic lab=dnb_stack}
C {lab_pin.sym} 1120 250 0 1 {name=l1063 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 280 0 1 {name=l1064 sig_type=std_logic lab=dnb}
T {equal to the nfet} 1080 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 250 0 0 {name=Ndnb_n model=nmos_lvt nfin=3 nf=1}
C {lab_pin.sym} 1340 250 0 0 {name=l1065 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 1380 220 0 1 {name=l1066 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1380 250 0 1 {name=l1067 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 280 0 1 {name=l1068 sig_type=std_logic lab=vss}
T {a fin more: catches up one stage} 1340 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 250 0 0 {name=Ndnb_force_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 250 0 0 {name=l1069 sig_type=std_logic lab=force_dn}
C {lab_pin.sym} 1640 220 0 1 {name=l1070 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1640 250 0 1 {name=l1071 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 280 0 1 {name=l1072 sig_type=std_logic lab=vss}
T {minimum: static, least drain load} 1600 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1880 250 0 0 {name=Ndn_force_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 250 0 0 {name=l1073 sig_type=std_logic lab=force_dn}
C {lab_pin.sym} 1900 220 0 1 {name=l1074 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 250 0 1 {name=l1075 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 280 0 1 {name=l1076 sig_type=std_logic lab=force_dn_b}
T {minimum: static in operation} 1860 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2140 250 0 0 {name=Ndn_force_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2120 250 0 0 {name=l1077 sig_type=std_logic lab=force_dn}
C {lab_pin.sym} 2160 220 0 1 {name=l1078 sig_type=std_logic lab=force_dn_b}
C {lab_pin.sym} 2160 250 0 1 {name=l1079 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 280 0 1 {name=l1080 sig_type=std_logic lab=vss}
T {minimum: static in operation} 2120 295 0 0 0.15 0.15 {}
T {reset detect} -300 360 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 420 0 0 {name=Ndetect_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 420 0 0 {name=l105 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} -180 390 0 1 {name=l106 sig_type=std_logic lab=detect_up}
C {lab_pin.sym} -180 420 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 450 0 1 {name=l108 sig_type=std_logic lab=clear}
T {minimum: part of the reset delay} -220 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 420 0 0 {name=Ndetect_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 420 0 0 {name=l109 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 80 390 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 420 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 450 0 1 {name=l112 sig_type=std_logic lab=detect_up}
T {minimum: part of the reset delay} 40 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 420 0 0 {name=Ndetect_p3 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 420 0 0 {name=l113 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 390 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 420 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 450 0 1 {name=l116 sig_type=std_logic lab=clear}
T {minimum: holds reset while disabled} 300 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 420 0 0 {name=Ndetect_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 420 0 0 {name=l117 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 600 390 0 1 {name=l118 sig_type=std_logic lab=clear}
C {lab_pin.sym} 600 420 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 450 0 1 {name=l120 sig_type=std_logic lab=detect_down}
T {minimum: part of the reset delay} 560 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 420 0 0 {name=Ndetect_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 420 0 0 {name=l121 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 860 390 0 1 {name=l122 sig_type=std_logic lab=clear}
C {lab_pin.sym} 860 420 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 450 0 1 {name=l124 sig_type=std_logic lab=detect_down}
T {minimum: part of the reset delay} 820 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 420 0 0 {name=Ndetect_n3 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 420 0 0 {name=l125 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 390 0 1 {name=l126 sig_type=std_logic lab=detect_down}
C {lab_pin.sym} 1120 420 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 450 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum: in series with the pair} 1080 465 0 0 0.15 0.15 {}
T {reset delay} -300 530 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 590 0 0 {name=Nclear_load model=pmos_lvt nfin=3 nf=3}
C {lab_pin.sym} -220 590 0 0 {name=l129 sig_type=std_logic lab=clear}
C {lab_pin.sym} -180 560 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 590 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 620 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {gate load: sets the overlap, tracks over corners} -220 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 590 0 0 {name=Nclear_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 590 0 0 {name=l133 sig_type=std_logic lab=clear}
C {lab_pin.sym} 80 560 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 590 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 620 0 1 {name=l136 sig_type=std_logic lab=clear_b}
T {minimum: returns between edges} 40 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 590 0 0 {name=Nclear_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 590 0 0 {name=l137 sig_type=std_logic lab=clear}
C {lab_pin.sym} 340 560 0 1 {name=l138 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 340 590 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 620 0 1 {name=l140 sig_type=std_logic lab=vss}
T {twice: drives both clear pfets} 300 635 0 0 0.15 0.15 {}
T {wire loads} -300 700 0 0 0.25 0.25 {}
C {devices/wire.sym} -200 760 0 0 {name=Cw1}
C {lab_pin.sym} -200 740 0 1 {name=l141 sig_type=std_logic lab=clear}
C {lab_pin.sym} -200 770 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/wire.sym} -80 760 0 0 {name=Cw2}
C {lab_pin.sym} -80 740 0 1 {name=l143 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} -80 770 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/wire.sym} 40 760 0 0 {name=Cw3}
C {lab_pin.sym} 40 740 0 1 {name=l145 sig_type=std_logic lab=detect_down}
C {lab_pin.sym} 40 770 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/wire.sym} 160 760 0 0 {name=Cw4}
C {lab_pin.sym} 160 740 0 1 {name=l147 sig_type=std_logic lab=detect_up}
C {lab_pin.sym} 160 770 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 760 0 0 {name=Cw5}
C {lab_pin.sym} 280 740 0 1 {name=l149 sig_type=std_logic lab=div_arm}
C {lab_pin.sym} 280 770 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/wire.sym} 400 760 0 0 {name=Cw6}
C {lab_pin.sym} 400 740 0 1 {name=l151 sig_type=std_logic lab=div_set_down}
C {lab_pin.sym} 400 770 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/wire.sym} 520 760 0 0 {name=Cw7}
C {lab_pin.sym} 520 740 0 1 {name=l153 sig_type=std_logic lab=div_state}
C {lab_pin.sym} 520 770 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/wire.sym} 640 760 0 0 {name=Cw8}
C {lab_pin.sym} 640 740 0 1 {name=l155 sig_type=std_logic lab=div_state_b}
C {lab_pin.sym} 640 770 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/wire.sym} 760 760 0 0 {name=Cw9}
C {lab_pin.sym} 760 740 0 1 {name=l157 sig_type=std_logic lab=dn}
C {lab_pin.sym} 760 770 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/wire.sym} 880 760 0 0 {name=Cw10}
C {lab_pin.sym} 880 740 0 1 {name=l159 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 880 770 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1000 760 0 0 {name=Cw11}
C {lab_pin.sym} 1000 740 0 1 {name=l161 sig_type=std_logic lab=ref_arm}
C {lab_pin.sym} 1000 770 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1120 760 0 0 {name=Cw12}
C {lab_pin.sym} 1120 740 0 1 {name=l163 sig_type=std_logic lab=ref_set_down}
C {lab_pin.sym} 1120 770 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1240 760 0 0 {name=Cw13}
C {lab_pin.sym} 1240 740 0 1 {name=l165 sig_type=std_logic lab=ref_state}
C {lab_pin.sym} 1240 770 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1360 760 0 0 {name=Cw14}
C {lab_pin.sym} 1360 740 0 1 {name=l167 sig_type=std_logic lab=ref_state_b}
C {lab_pin.sym} 1360 770 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1480 760 0 0 {name=Cw15}
C {lab_pin.sym} 1480 740 0 1 {name=l169 sig_type=std_logic lab=up}
C {lab_pin.sym} 1480 770 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1600 760 0 0 {name=Cw16}
C {lab_pin.sym} 1600 740 0 1 {name=l171 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1600 770 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1720 760 0 0 {name=Cw17}
C {lab_pin.sym} 1720 740 0 1 {name=l1081 sig_type=std_logic lab=force_up_b}
C {lab_pin.sym} 1720 770 0 1 {name=l1082 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1840 760 0 0 {name=Cw18}
C {lab_pin.sym} 1840 740 0 1 {name=l1083 sig_type=std_logic lab=up_stack}
C {lab_pin.sym} 1840 770 0 1 {name=l1084 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1960 760 0 0 {name=Cw19}
C {lab_pin.sym} 1960 740 0 1 {name=l1085 sig_type=std_logic lab=upb_stack}
C {lab_pin.sym} 1960 770 0 1 {name=l1086 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2080 760 0 0 {name=Cw20}
C {lab_pin.sym} 2080 740 0 1 {name=l1087 sig_type=std_logic lab=force_dn_b}
C {lab_pin.sym} 2080 770 0 1 {name=l1088 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2200 760 0 0 {name=Cw21}
C {lab_pin.sym} 2200 740 0 1 {name=l1089 sig_type=std_logic lab=dn_stack}
C {lab_pin.sym} 2200 770 0 1 {name=l1090 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2320 760 0 0 {name=Cw22}
C {lab_pin.sym} 2320 740 0 1 {name=l1091 sig_type=std_logic lab=dnb_stack}
C {lab_pin.sym} 2320 770 0 1 {name=l1092 sig_type=std_logic lab=vss}
