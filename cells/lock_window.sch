v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lock window} -300 -470 0 0 0.4 0.4 {}
T {The first edge of up or dn arms the cell, and the sample clock follows through four slvt inverters with NMOS
gate loads. Each output also passes five inverters, the first loaded by a capacitor, and the both latch is set once
both delayed outputs are high, so the flip-flop reads in lock only if the later edge got there before the sample.
The data delay moves more than the clock delay from ff to ss, which keeps the threshold between about 35 ps at ff
and 41 ps at ss. The latch holds until the cell disarms, so the end of the reset overlap cannot reach the
flip-flop, and phase_ok is held for the cycle.} -300 -425 0 0 0.2 0.2 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=dn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=phase_ok}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {input inverters} -300 -320 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -260 0 0 {name=Nup_in_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -260 0 0 {name=l1 sig_type=std_logic lab=up}
C {lab_pin.sym} -180 -290 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l4 sig_type=std_logic lab=up_b}
T {minimum: light load on up} -220 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 -260 0 0 {name=Nup_in_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 -260 0 0 {name=l5 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 -290 0 1 {name=l6 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 80 -260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {twice: the rising edge starts both paths} 40 -215 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -260 0 0 {name=Ndn_in_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 -260 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 -290 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -260 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -230 0 1 {name=l12 sig_type=std_logic lab=dn_b}
T {minimum: light load on dn} 300 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -260 0 0 {name=Ndn_in_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 -260 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 -290 0 1 {name=l14 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 600 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {twice: the rising edge starts both paths} 560 -215 0 0 0.15 0.15 {}
T {up data delay} -300 -150 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -90 0 0 {name=Nup_delay1_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -90 0 0 {name=l17 sig_type=std_logic lab=up_b}
C {lab_pin.sym} -180 -120 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l20 sig_type=std_logic lab=up_d1}
T {minimum: unloaded, slows more at ss than the clock} -220 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 -90 0 0 {name=Nup_delay1_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 -90 0 0 {name=l21 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 80 -120 0 1 {name=l22 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} 80 -90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 40 -45 0 0 0.15 0.15 {}
C {devices/cap.sym} 320 -90 0 0 {name=Cup_delay value=0.6f}
C {lab_pin.sym} 320 -120 0 1 {name=l25 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} 320 -60 0 1 {name=l26 sig_type=std_logic lab=vss}
T {carries cscale: the data delay slows most at ss} 300 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 -90 0 0 {name=Nup_delay2_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 -90 0 0 {name=l27 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} 600 -120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -90 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -60 0 1 {name=l30 sig_type=std_logic lab=up_d2}
T {minimum: unloaded, slows more at ss than the clock} 560 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 -90 0 0 {name=Nup_delay2_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 -90 0 0 {name=l31 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} 860 -120 0 1 {name=l32 sig_type=std_logic lab=up_d2}
C {lab_pin.sym} 860 -90 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -60 0 1 {name=l34 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 820 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 -90 0 0 {name=Nup_delay3_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 -90 0 0 {name=l35 sig_type=std_logic lab=up_d2}
C {lab_pin.sym} 1120 -120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -90 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -60 0 1 {name=l38 sig_type=std_logic lab=up_d3}
T {minimum: unloaded, slows more at ss than the clock} 1080 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 -90 0 0 {name=Nup_delay3_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 -90 0 0 {name=l39 sig_type=std_logic lab=up_d2}
C {lab_pin.sym} 1380 -120 0 1 {name=l40 sig_type=std_logic lab=up_d3}
C {lab_pin.sym} 1380 -90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -60 0 1 {name=l42 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 1340 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1620 -90 0 0 {name=Nup_delay4_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 -90 0 0 {name=l43 sig_type=std_logic lab=up_d3}
C {lab_pin.sym} 1640 -120 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -90 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -60 0 1 {name=l46 sig_type=std_logic lab=up_d4}
T {minimum: unloaded, slows more at ss than the clock} 1600 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 -90 0 0 {name=Nup_delay4_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 -90 0 0 {name=l47 sig_type=std_logic lab=up_d3}
C {lab_pin.sym} 1900 -120 0 1 {name=l48 sig_type=std_logic lab=up_d4}
C {lab_pin.sym} 1900 -90 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -60 0 1 {name=l50 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 1860 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2140 -90 0 0 {name=Nup_delay5_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2120 -90 0 0 {name=l51 sig_type=std_logic lab=up_d4}
C {lab_pin.sym} 2160 -120 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -90 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -60 0 1 {name=l54 sig_type=std_logic lab=up_d}
T {minimum: unloaded, slows more at ss than the clock} 2120 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2400 -90 0 0 {name=Nup_delay5_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2380 -90 0 0 {name=l55 sig_type=std_logic lab=up_d4}
C {lab_pin.sym} 2420 -120 0 1 {name=l56 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 2420 -90 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -60 0 1 {name=l58 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 2380 -45 0 0 0.15 0.15 {}
T {dn data delay} -300 20 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 80 0 0 {name=Ndn_delay1_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 80 0 0 {name=l59 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} -180 50 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 110 0 1 {name=l62 sig_type=std_logic lab=dn_d1}
T {minimum: unloaded, slows more at ss than the clock} -220 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 80 0 0 {name=Ndn_delay1_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 80 0 0 {name=l63 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 80 50 0 1 {name=l64 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} 80 80 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 110 0 1 {name=l66 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 40 125 0 0 0.15 0.15 {}
C {devices/cap.sym} 320 80 0 0 {name=Cdn_delay value=0.6f}
C {lab_pin.sym} 320 50 0 1 {name=l67 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} 320 110 0 1 {name=l68 sig_type=std_logic lab=vss}
T {carries cscale: the data delay slows most at ss} 300 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 80 0 0 {name=Ndn_delay2_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 80 0 0 {name=l69 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} 600 50 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 80 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 110 0 1 {name=l72 sig_type=std_logic lab=dn_d2}
T {minimum: unloaded, slows more at ss than the clock} 560 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 80 0 0 {name=Ndn_delay2_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 80 0 0 {name=l73 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} 860 50 0 1 {name=l74 sig_type=std_logic lab=dn_d2}
C {lab_pin.sym} 860 80 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 110 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 820 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 80 0 0 {name=Ndn_delay3_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 80 0 0 {name=l77 sig_type=std_logic lab=dn_d2}
C {lab_pin.sym} 1120 50 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 80 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l80 sig_type=std_logic lab=dn_d3}
T {minimum: unloaded, slows more at ss than the clock} 1080 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 80 0 0 {name=Ndn_delay3_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 80 0 0 {name=l81 sig_type=std_logic lab=dn_d2}
C {lab_pin.sym} 1380 50 0 1 {name=l82 sig_type=std_logic lab=dn_d3}
C {lab_pin.sym} 1380 80 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 110 0 1 {name=l84 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 1340 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1620 80 0 0 {name=Ndn_delay4_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 80 0 0 {name=l85 sig_type=std_logic lab=dn_d3}
C {lab_pin.sym} 1640 50 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 80 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 110 0 1 {name=l88 sig_type=std_logic lab=dn_d4}
T {minimum: unloaded, slows more at ss than the clock} 1600 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 80 0 0 {name=Ndn_delay4_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 80 0 0 {name=l89 sig_type=std_logic lab=dn_d3}
C {lab_pin.sym} 1900 50 0 1 {name=l90 sig_type=std_logic lab=dn_d4}
C {lab_pin.sym} 1900 80 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 110 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 1860 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2140 80 0 0 {name=Ndn_delay5_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2120 80 0 0 {name=l93 sig_type=std_logic lab=dn_d4}
C {lab_pin.sym} 2160 50 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 80 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 110 0 1 {name=l96 sig_type=std_logic lab=dn_d}
T {minimum: unloaded, slows more at ss than the clock} 2120 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2400 80 0 0 {name=Ndn_delay5_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2380 80 0 0 {name=l97 sig_type=std_logic lab=dn_d4}
C {lab_pin.sym} 2420 50 0 1 {name=l98 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 2420 80 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 110 0 1 {name=l100 sig_type=std_logic lab=vss}
T {minimum: unloaded, slows more at ss than the clock} 2380 125 0 0 0.15 0.15 {}
T {both edges arrived} -300 190 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 250 0 0 {name=Nboth_clear model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 250 0 0 {name=l101 sig_type=std_logic lab=armed}
C {lab_pin.sym} -180 220 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 250 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 280 0 1 {name=l104 sig_type=std_logic lab=both_b}
T {minimum: clears while disarmed} -220 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 250 0 0 {name=Nboth_up1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 250 0 0 {name=l105 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 80 220 0 1 {name=l106 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 80 250 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 280 0 1 {name=l108 sig_type=std_logic lab=both_mid1}
T {twice: three-high stack against the keeper} 40 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 250 0 0 {name=Nboth_dn1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 250 0 0 {name=l109 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 340 220 0 1 {name=l110 sig_type=std_logic lab=both_mid1}
C {lab_pin.sym} 340 250 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 280 0 1 {name=l112 sig_type=std_logic lab=both_armed}
T {twice: three-high stack against the keeper} 300 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 250 0 0 {name=Nboth_dn2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 250 0 0 {name=l113 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 600 220 0 1 {name=l114 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 600 250 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 280 0 1 {name=l116 sig_type=std_logic lab=both_mid2}
T {stack order swapped: either side last} 560 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 250 0 0 {name=Nboth_up2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 250 0 0 {name=l117 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 860 220 0 1 {name=l118 sig_type=std_logic lab=both_mid2}
C {lab_pin.sym} 860 250 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l120 sig_type=std_logic lab=both_armed}
T {stack order swapped: either side last} 820 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 250 0 0 {name=Nboth_armed model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1080 250 0 0 {name=l121 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1120 220 0 1 {name=l122 sig_type=std_logic lab=both_armed}
C {lab_pin.sym} 1120 250 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l124 sig_type=std_logic lab=vss}
T {twice: shared foot of both stacks} 1080 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 250 0 0 {name=Nboth_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 250 0 0 {name=l125 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1380 220 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 250 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 280 0 1 {name=l128 sig_type=std_logic lab=both}
T {minimum: keeper gates} 1340 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 250 0 0 {name=Nboth_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 250 0 0 {name=l129 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1640 220 0 1 {name=l130 sig_type=std_logic lab=both}
C {lab_pin.sym} 1640 250 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 280 0 1 {name=l132 sig_type=std_logic lab=vss}
T {minimum: keeper gates} 1600 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1880 250 0 0 {name=Nboth_keep_p model=pmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1860 250 0 0 {name=l133 sig_type=std_logic lab=both}
C {lab_pin.sym} 1900 220 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 250 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 280 0 1 {name=l136 sig_type=std_logic lab=both_b}
T {rvt: weak keeper} 1860 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2140 250 0 0 {name=Nboth_keep_n model=nmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 2120 250 0 0 {name=l137 sig_type=std_logic lab=both}
C {lab_pin.sym} 2160 220 0 1 {name=l138 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2160 250 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 280 0 1 {name=l140 sig_type=std_logic lab=vss}
T {rvt: weak keeper} 2120 295 0 0 0.15 0.15 {}
T {arming latch} -300 360 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 420 0 0 {name=Narm_up model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 420 0 0 {name=l141 sig_type=std_logic lab=up_b}
C {lab_pin.sym} -180 390 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 420 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 450 0 1 {name=l144 sig_type=std_logic lab=armed}
T {twice: arms on the first edge} -220 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 420 0 0 {name=Narm_dn model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 420 0 0 {name=l145 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 80 390 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 420 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 450 0 1 {name=l148 sig_type=std_logic lab=armed}
T {twice: arms on the first edge} 40 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 420 0 0 {name=Ndisarm_sample model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 420 0 0 {name=l149 sig_type=std_logic lab=sample}
C {lab_pin.sym} 340 390 0 1 {name=l150 sig_type=std_logic lab=armed}
C {lab_pin.sym} 340 420 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 450 0 1 {name=l152 sig_type=std_logic lab=disarm1}
T {holds until sampled} 300 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 420 0 0 {name=Ndisarm_up model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 420 0 0 {name=l153 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 600 390 0 1 {name=l154 sig_type=std_logic lab=disarm1}
C {lab_pin.sym} 600 420 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 450 0 1 {name=l156 sig_type=std_logic lab=disarm2}
T {and the pulse has ended} 560 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 420 0 0 {name=Ndisarm_dn model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 820 420 0 0 {name=l157 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 860 390 0 1 {name=l158 sig_type=std_logic lab=disarm2}
C {lab_pin.sym} 860 420 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 450 0 1 {name=l160 sig_type=std_logic lab=vss}
T {and the pulse has ended} 820 465 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 420 0 0 {name=Narmed_keep_p model=pmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1080 420 0 0 {name=l161 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} 1120 390 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 420 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 450 0 1 {name=l164 sig_type=std_logic lab=armed}
T {rvt: weak keeper} 1080 465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 420 0 0 {name=Narmed_keep_n model=nmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 1340 420 0 0 {name=l165 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} 1380 390 0 1 {name=l166 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1380 420 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 450 0 1 {name=l168 sig_type=std_logic lab=vss}
T {rvt: weak keeper} 1340 465 0 0 0.15 0.15 {}
T {sample clock} -300 530 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 590 0 0 {name=Nclock1_p model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} -220 590 0 0 {name=l169 sig_type=std_logic lab=armed}
C {lab_pin.sym} -180 560 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 590 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 620 0 1 {name=l172 sig_type=std_logic lab=armed_b}
T {slvt: the load sets the delay} -220 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 590 0 0 {name=Nclock1_n model=nmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 40 590 0 0 {name=l173 sig_type=std_logic lab=armed}
C {lab_pin.sym} 80 560 0 1 {name=l174 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} 80 590 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 620 0 1 {name=l176 sig_type=std_logic lab=vss}
T {slvt: the load sets the delay} 40 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 590 0 0 {name=Nload1 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 300 590 0 0 {name=l177 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} 340 560 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 590 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 620 0 1 {name=l180 sig_type=std_logic lab=vss}
T {gate load: most of the clock delay} 300 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 590 0 0 {name=Nclock2_p model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 560 590 0 0 {name=l181 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} 600 560 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 590 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 620 0 1 {name=l184 sig_type=std_logic lab=clock2}
T {slvt: the load sets the delay} 560 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 590 0 0 {name=Nclock2_n model=nmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 820 590 0 0 {name=l185 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} 860 560 0 1 {name=l186 sig_type=std_logic lab=clock2}
C {lab_pin.sym} 860 590 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 620 0 1 {name=l188 sig_type=std_logic lab=vss}
T {slvt: the load sets the delay} 820 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 590 0 0 {name=Nload2 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 1080 590 0 0 {name=l189 sig_type=std_logic lab=clock2}
C {lab_pin.sym} 1120 560 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 590 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 620 0 1 {name=l192 sig_type=std_logic lab=vss}
T {gate load: most of the clock delay} 1080 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 590 0 0 {name=Nclock3_p model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1340 590 0 0 {name=l193 sig_type=std_logic lab=clock2}
C {lab_pin.sym} 1380 560 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 590 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 620 0 1 {name=l196 sig_type=std_logic lab=clock3}
T {slvt: the load sets the delay} 1340 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 590 0 0 {name=Nclock3_n model=nmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1600 590 0 0 {name=l197 sig_type=std_logic lab=clock2}
C {lab_pin.sym} 1640 560 0 1 {name=l198 sig_type=std_logic lab=clock3}
C {lab_pin.sym} 1640 590 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 620 0 1 {name=l200 sig_type=std_logic lab=vss}
T {slvt: the load sets the delay} 1600 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 590 0 0 {name=Nload3 model=nmos_lvt nfin=2 nf=11}
C {lab_pin.sym} 1860 590 0 0 {name=l201 sig_type=std_logic lab=clock3}
C {lab_pin.sym} 1900 560 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 590 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 620 0 1 {name=l204 sig_type=std_logic lab=vss}
T {gate load: trims the threshold} 1860 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2140 590 0 0 {name=Nclock4_p model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 2120 590 0 0 {name=l205 sig_type=std_logic lab=clock3}
C {lab_pin.sym} 2160 560 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 590 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 620 0 1 {name=l208 sig_type=std_logic lab=clock4}
T {slvt: the load sets the delay} 2120 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2400 590 0 0 {name=Nclock4_n model=nmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 2380 590 0 0 {name=l209 sig_type=std_logic lab=clock3}
C {lab_pin.sym} 2420 560 0 1 {name=l210 sig_type=std_logic lab=clock4}
C {lab_pin.sym} 2420 590 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 620 0 1 {name=l212 sig_type=std_logic lab=vss}
T {slvt: the load sets the delay} 2380 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 590 0 0 {name=Nload4 model=nmos_lvt nfin=2 nf=11}
C {lab_pin.sym} 2640 590 0 0 {name=l213 sig_type=std_logic lab=clock4}
C {lab_pin.sym} 2680 560 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 590 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 620 0 1 {name=l216 sig_type=std_logic lab=vss}
T {gate load: trims the threshold} 2640 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2920 590 0 0 {name=Nsample_b_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2900 590 0 0 {name=l217 sig_type=std_logic lab=clock4}
C {lab_pin.sym} 2940 560 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 590 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 620 0 1 {name=l220 sig_type=std_logic lab=sample_b}
T {minimum: sharpens the clock} 2900 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3180 590 0 0 {name=Nsample_b_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3160 590 0 0 {name=l221 sig_type=std_logic lab=clock4}
C {lab_pin.sym} 3200 560 0 1 {name=l222 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 3200 590 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 620 0 1 {name=l224 sig_type=std_logic lab=vss}
T {minimum: sharpens the clock} 3160 635 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3440 590 0 0 {name=Nsample_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 3420 590 0 0 {name=l225 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 3460 560 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 590 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 620 0 1 {name=l228 sig_type=std_logic lab=sample}
T {twice: clocks both latches} 3420 635 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3700 590 0 0 {name=Nsample_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 3680 590 0 0 {name=l229 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 3720 560 0 1 {name=l230 sig_type=std_logic lab=sample}
C {lab_pin.sym} 3720 590 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 620 0 1 {name=l232 sig_type=std_logic lab=vss}
T {twice: clocks both latches} 3680 635 0 0 0.15 0.15 {}
T {sampling flip-flop} -300 700 0 0 0.25 0.25 {}
C {devices/nfet.sym} -200 760 0 0 {name=Nmaster_pass_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 760 0 0 {name=l233 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -180 730 0 1 {name=l234 sig_type=std_logic lab=master}
C {lab_pin.sym} -180 760 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 790 0 1 {name=l236 sig_type=std_logic lab=both_b}
T {minimum: open while sample is low} -220 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 60 760 0 0 {name=Nmaster_pass_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 760 0 0 {name=l237 sig_type=std_logic lab=sample}
C {lab_pin.sym} 80 730 0 1 {name=l238 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 80 760 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 790 0 1 {name=l240 sig_type=std_logic lab=master}
T {minimum: open while sample is low} 40 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 760 0 0 {name=Nmaster_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 760 0 0 {name=l241 sig_type=std_logic lab=master}
C {lab_pin.sym} 340 730 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 760 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 790 0 1 {name=l244 sig_type=std_logic lab=master_b}
T {minimum: one pass gate and the hold stage} 300 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 760 0 0 {name=Nmaster_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 760 0 0 {name=l245 sig_type=std_logic lab=master}
C {lab_pin.sym} 600 730 0 1 {name=l246 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 600 760 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 790 0 1 {name=l248 sig_type=std_logic lab=vss}
T {minimum: one pass gate and the hold stage} 560 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 760 0 0 {name=Nmaster_hold_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 760 0 0 {name=l249 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 860 730 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 760 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 790 0 1 {name=l252 sig_type=std_logic lab=master_hold_up}
T {minimum: holds while sample is high} 820 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 760 0 0 {name=Nmaster_hold_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 760 0 0 {name=l253 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1120 730 0 1 {name=l254 sig_type=std_logic lab=master_hold_up}
C {lab_pin.sym} 1120 760 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 790 0 1 {name=l256 sig_type=std_logic lab=master}
T {minimum: holds while sample is high} 1080 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 760 0 0 {name=Nmaster_hold_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 760 0 0 {name=l257 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1380 730 0 1 {name=l258 sig_type=std_logic lab=master}
C {lab_pin.sym} 1380 760 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 790 0 1 {name=l260 sig_type=std_logic lab=master_hold_down}
T {minimum: holds while sample is high} 1340 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 760 0 0 {name=Nmaster_hold_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 760 0 0 {name=l261 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1640 730 0 1 {name=l262 sig_type=std_logic lab=master_hold_down}
C {lab_pin.sym} 1640 760 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 790 0 1 {name=l264 sig_type=std_logic lab=vss}
T {minimum: holds while sample is high} 1600 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 760 0 0 {name=Nslave_pass_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 760 0 0 {name=l265 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1900 730 0 1 {name=l266 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1900 760 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 790 0 1 {name=l268 sig_type=std_logic lab=master_b}
T {minimum: open while sample is high} 1860 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2140 760 0 0 {name=Nslave_pass_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2120 760 0 0 {name=l269 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 2160 730 0 1 {name=l270 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 2160 760 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 790 0 1 {name=l272 sig_type=std_logic lab=slave}
T {minimum: open while sample is high} 2120 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 760 0 0 {name=Nslave_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2380 760 0 0 {name=l273 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2420 730 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 760 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 790 0 1 {name=l276 sig_type=std_logic lab=slave_b}
T {minimum: the hold stage and the output} 2380 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 760 0 0 {name=Nslave_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2640 760 0 0 {name=l277 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2680 730 0 1 {name=l278 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2680 760 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 790 0 1 {name=l280 sig_type=std_logic lab=vss}
T {minimum: the hold stage and the output} 2640 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2920 760 0 0 {name=Nslave_hold_p1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2900 760 0 0 {name=l281 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2940 730 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 760 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 790 0 1 {name=l284 sig_type=std_logic lab=slave_hold_up}
T {minimum: holds for the cycle} 2900 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3180 760 0 0 {name=Nslave_hold_p2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3160 760 0 0 {name=l285 sig_type=std_logic lab=sample}
C {lab_pin.sym} 3200 730 0 1 {name=l286 sig_type=std_logic lab=slave_hold_up}
C {lab_pin.sym} 3200 760 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 790 0 1 {name=l288 sig_type=std_logic lab=slave}
T {minimum: holds for the cycle} 3160 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3440 760 0 0 {name=Nslave_hold_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3420 760 0 0 {name=l289 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 3460 730 0 1 {name=l290 sig_type=std_logic lab=slave}
C {lab_pin.sym} 3460 760 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 790 0 1 {name=l292 sig_type=std_logic lab=slave_hold_down}
T {minimum: holds for the cycle} 3420 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3700 760 0 0 {name=Nslave_hold_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 3680 760 0 0 {name=l293 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 3720 730 0 1 {name=l294 sig_type=std_logic lab=slave_hold_down}
C {lab_pin.sym} 3720 760 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 790 0 1 {name=l296 sig_type=std_logic lab=vss}
T {minimum: holds for the cycle} 3680 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3960 760 0 0 {name=Nout_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 3940 760 0 0 {name=l297 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 3980 730 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 760 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 790 0 1 {name=l300 sig_type=std_logic lab=phase_ok}
T {twice: drives the logic input} 3940 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4220 760 0 0 {name=Nout_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 4200 760 0 0 {name=l301 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 4240 730 0 1 {name=l302 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 4240 760 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 790 0 1 {name=l304 sig_type=std_logic lab=vss}
T {minimum: phase_ok falls only out of lock} 4200 805 0 0 0.15 0.15 {}
T {wire loads} -300 870 0 0 0.25 0.25 {}
C {devices/wire.sym} -200 930 0 0 {name=Cw1}
C {lab_pin.sym} -200 910 0 1 {name=l305 sig_type=std_logic lab=armed}
C {lab_pin.sym} -200 940 0 1 {name=l306 sig_type=std_logic lab=vss}
C {devices/wire.sym} -80 930 0 0 {name=Cw2}
C {lab_pin.sym} -80 910 0 1 {name=l307 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} -80 940 0 1 {name=l308 sig_type=std_logic lab=vss}
C {devices/wire.sym} 40 930 0 0 {name=Cw3}
C {lab_pin.sym} 40 910 0 1 {name=l309 sig_type=std_logic lab=both}
C {lab_pin.sym} 40 940 0 1 {name=l310 sig_type=std_logic lab=vss}
C {devices/wire.sym} 160 930 0 0 {name=Cw4}
C {lab_pin.sym} 160 910 0 1 {name=l311 sig_type=std_logic lab=both_armed}
C {lab_pin.sym} 160 940 0 1 {name=l312 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 930 0 0 {name=Cw5}
C {lab_pin.sym} 280 910 0 1 {name=l313 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 280 940 0 1 {name=l314 sig_type=std_logic lab=vss}
C {devices/wire.sym} 400 930 0 0 {name=Cw6}
C {lab_pin.sym} 400 910 0 1 {name=l315 sig_type=std_logic lab=both_mid1}
C {lab_pin.sym} 400 940 0 1 {name=l316 sig_type=std_logic lab=vss}
C {devices/wire.sym} 520 930 0 0 {name=Cw7}
C {lab_pin.sym} 520 910 0 1 {name=l317 sig_type=std_logic lab=both_mid2}
C {lab_pin.sym} 520 940 0 1 {name=l318 sig_type=std_logic lab=vss}
C {devices/wire.sym} 640 930 0 0 {name=Cw8}
C {lab_pin.sym} 640 910 0 1 {name=l319 sig_type=std_logic lab=clock2}
C {lab_pin.sym} 640 940 0 1 {name=l320 sig_type=std_logic lab=vss}
C {devices/wire.sym} 760 930 0 0 {name=Cw9}
C {lab_pin.sym} 760 910 0 1 {name=l321 sig_type=std_logic lab=clock3}
C {lab_pin.sym} 760 940 0 1 {name=l322 sig_type=std_logic lab=vss}
C {devices/wire.sym} 880 930 0 0 {name=Cw10}
C {lab_pin.sym} 880 910 0 1 {name=l323 sig_type=std_logic lab=clock4}
C {lab_pin.sym} 880 940 0 1 {name=l324 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1000 930 0 0 {name=Cw11}
C {lab_pin.sym} 1000 910 0 1 {name=l325 sig_type=std_logic lab=disarm1}
C {lab_pin.sym} 1000 940 0 1 {name=l326 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1120 930 0 0 {name=Cw12}
C {lab_pin.sym} 1120 910 0 1 {name=l327 sig_type=std_logic lab=disarm2}
C {lab_pin.sym} 1120 940 0 1 {name=l328 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1240 930 0 0 {name=Cw13}
C {lab_pin.sym} 1240 910 0 1 {name=l329 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1240 940 0 1 {name=l330 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1360 930 0 0 {name=Cw14}
C {lab_pin.sym} 1360 910 0 1 {name=l331 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 1360 940 0 1 {name=l332 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1480 930 0 0 {name=Cw15}
C {lab_pin.sym} 1480 910 0 1 {name=l333 sig_type=std_logic lab=dn_d1}
C {lab_pin.sym} 1480 940 0 1 {name=l334 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1600 930 0 0 {name=Cw16}
C {lab_pin.sym} 1600 910 0 1 {name=l335 sig_type=std_logic lab=dn_d2}
C {lab_pin.sym} 1600 940 0 1 {name=l336 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1720 930 0 0 {name=Cw17}
C {lab_pin.sym} 1720 910 0 1 {name=l337 sig_type=std_logic lab=dn_d3}
C {lab_pin.sym} 1720 940 0 1 {name=l338 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1840 930 0 0 {name=Cw18}
C {lab_pin.sym} 1840 910 0 1 {name=l339 sig_type=std_logic lab=dn_d4}
C {lab_pin.sym} 1840 940 0 1 {name=l340 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1960 930 0 0 {name=Cw19}
C {lab_pin.sym} 1960 910 0 1 {name=l341 sig_type=std_logic lab=master}
C {lab_pin.sym} 1960 940 0 1 {name=l342 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2080 930 0 0 {name=Cw20}
C {lab_pin.sym} 2080 910 0 1 {name=l343 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 2080 940 0 1 {name=l344 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2200 930 0 0 {name=Cw21}
C {lab_pin.sym} 2200 910 0 1 {name=l345 sig_type=std_logic lab=master_hold_down}
C {lab_pin.sym} 2200 940 0 1 {name=l346 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2320 930 0 0 {name=Cw22}
C {lab_pin.sym} 2320 910 0 1 {name=l347 sig_type=std_logic lab=master_hold_up}
C {lab_pin.sym} 2320 940 0 1 {name=l348 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2440 930 0 0 {name=Cw23}
C {lab_pin.sym} 2440 910 0 1 {name=l349 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 2440 940 0 1 {name=l350 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2560 930 0 0 {name=Cw24}
C {lab_pin.sym} 2560 910 0 1 {name=l351 sig_type=std_logic lab=sample}
C {lab_pin.sym} 2560 940 0 1 {name=l352 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2680 930 0 0 {name=Cw25}
C {lab_pin.sym} 2680 910 0 1 {name=l353 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 2680 940 0 1 {name=l354 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2800 930 0 0 {name=Cw26}
C {lab_pin.sym} 2800 910 0 1 {name=l355 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2800 940 0 1 {name=l356 sig_type=std_logic lab=vss}
C {devices/wire.sym} 2920 930 0 0 {name=Cw27}
C {lab_pin.sym} 2920 910 0 1 {name=l357 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2920 940 0 1 {name=l358 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3040 930 0 0 {name=Cw28}
C {lab_pin.sym} 3040 910 0 1 {name=l359 sig_type=std_logic lab=slave_hold_down}
C {lab_pin.sym} 3040 940 0 1 {name=l360 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3160 930 0 0 {name=Cw29}
C {lab_pin.sym} 3160 910 0 1 {name=l361 sig_type=std_logic lab=slave_hold_up}
C {lab_pin.sym} 3160 940 0 1 {name=l362 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3280 930 0 0 {name=Cw30}
C {lab_pin.sym} 3280 910 0 1 {name=l363 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 3280 940 0 1 {name=l364 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3400 930 0 0 {name=Cw31}
C {lab_pin.sym} 3400 910 0 1 {name=l365 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 3400 940 0 1 {name=l366 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3520 930 0 0 {name=Cw32}
C {lab_pin.sym} 3520 910 0 1 {name=l367 sig_type=std_logic lab=up_d1}
C {lab_pin.sym} 3520 940 0 1 {name=l368 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3640 930 0 0 {name=Cw33}
C {lab_pin.sym} 3640 910 0 1 {name=l369 sig_type=std_logic lab=up_d2}
C {lab_pin.sym} 3640 940 0 1 {name=l370 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3760 930 0 0 {name=Cw34}
C {lab_pin.sym} 3760 910 0 1 {name=l371 sig_type=std_logic lab=up_d3}
C {lab_pin.sym} 3760 940 0 1 {name=l372 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3880 930 0 0 {name=Cw35}
C {lab_pin.sym} 3880 910 0 1 {name=l373 sig_type=std_logic lab=up_d4}
C {lab_pin.sym} 3880 940 0 1 {name=l374 sig_type=std_logic lab=vss}
