v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lock window} -300 -470 0 0 0.4 0.4 {}
T {The sample clock rises one reset path plus about 25 ps after the earlier of up and dn.
If the pulse is still high then, the later edge was too far behind and phase_ok goes low.
replica1 holds until the sample has risen, so a short pulse still gives a full sample edge.} -300 -425 0 0 0.2 0.2 {}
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
C {devices/nfet.sym} 320 -260 0 0 {name=Neither_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 -260 0 0 {name=l9 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 -290 0 1 {name=l10 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 340 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum: light load on up} 300 -215 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 -260 0 0 {name=Neither_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 -260 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 -290 0 1 {name=l14 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 600 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum: light load on dn} 560 -215 0 0 0.15 0.15 {}
T {reset path replica} -300 -150 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 -90 0 0 {name=Nreplica1_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 -90 0 0 {name=l17 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} -180 -120 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l20 sig_type=std_logic lab=replica1}
T {minimum: as the reset detect} -220 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 -90 0 0 {name=Nreplica1_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 -90 0 0 {name=l21 sig_type=std_logic lab=sample}
C {lab_pin.sym} 80 -120 0 1 {name=l22 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 80 -90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l24 sig_type=std_logic lab=replica1_down}
T {holds until sampled} 40 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -90 0 0 {name=Nreplica1_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 300 -90 0 0 {name=l25 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 340 -120 0 1 {name=l26 sig_type=std_logic lab=replica1_down}
C {lab_pin.sym} 340 -90 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -60 0 1 {name=l28 sig_type=std_logic lab=vss}
T {holds until the pulse ends} 300 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 -90 0 0 {name=Nreplica2_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 560 -90 0 0 {name=l29 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 600 -120 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -90 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -60 0 1 {name=l32 sig_type=std_logic lab=replica2}
T {minimum: returns between pulses} 560 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 -90 0 0 {name=Nreplica2_n1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 820 -90 0 0 {name=l33 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 860 -120 0 1 {name=l34 sig_type=std_logic lab=replica2}
C {lab_pin.sym} 860 -90 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -60 0 1 {name=l36 sig_type=std_logic lab=replica2_down}
T {stacked pair: slow leading edge} 820 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 -90 0 0 {name=Nreplica2_n2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1080 -90 0 0 {name=l37 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 1120 -120 0 1 {name=l38 sig_type=std_logic lab=replica2_down}
C {lab_pin.sym} 1120 -90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {stacked pair: slow leading edge} 1080 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1360 -90 0 0 {name=Nreplica3_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1340 -90 0 0 {name=l41 sig_type=std_logic lab=replica2}
C {lab_pin.sym} 1380 -120 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -90 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -60 0 1 {name=l44 sig_type=std_logic lab=replica3}
T {minimum: charges the margin load} 1340 -45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 -90 0 0 {name=Nreplica3_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 -90 0 0 {name=l45 sig_type=std_logic lab=replica2}
C {lab_pin.sym} 1640 -120 0 1 {name=l46 sig_type=std_logic lab=replica3}
C {lab_pin.sym} 1640 -90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -60 0 1 {name=l48 sig_type=std_logic lab=vss}
T {equal to the pfet} 1600 -45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1880 -90 0 0 {name=Nmargin model=pmos_lvt nfin=4 nf=18}
C {lab_pin.sym} 1860 -90 0 0 {name=l49 sig_type=std_logic lab=replica3}
C {lab_pin.sym} 1900 -120 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -90 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -60 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {gate load: the 25 ps margin} 1860 -45 0 0 0.15 0.15 {}
T {sample clock} -300 20 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 80 0 0 {name=Nsample_b_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 80 0 0 {name=l53 sig_type=std_logic lab=replica3}
C {lab_pin.sym} -180 50 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 110 0 1 {name=l56 sig_type=std_logic lab=sample_b}
T {equal to the nfet} -220 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 80 0 0 {name=Nsample_b_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 40 80 0 0 {name=l57 sig_type=std_logic lab=replica3}
C {lab_pin.sym} 80 50 0 1 {name=l58 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 80 80 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 110 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum: light load} 40 125 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 80 0 0 {name=Nsample_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 80 0 0 {name=l61 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 340 50 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 80 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 110 0 1 {name=l64 sig_type=std_logic lab=sample}
T {twice: sharp sample edge} 300 125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 580 80 0 0 {name=Nsample_n model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 560 80 0 0 {name=l65 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 600 50 0 1 {name=l66 sig_type=std_logic lab=sample}
C {lab_pin.sym} 600 80 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 110 0 1 {name=l68 sig_type=std_logic lab=vss}
T {equal to the pfet} 560 125 0 0 0.15 0.15 {}
T {sampling flip-flop} -300 190 0 0 0.25 0.25 {}
C {devices/pfet.sym} -200 250 0 0 {name=Nheld_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 250 0 0 {name=l69 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} -180 220 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 250 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 280 0 1 {name=l72 sig_type=std_logic lab=pulse_held}
T {minimum: follows the pulse} -220 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 60 250 0 0 {name=Nheld_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 40 250 0 0 {name=l73 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 80 220 0 1 {name=l74 sig_type=std_logic lab=pulse_held}
C {lab_pin.sym} 80 250 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 280 0 1 {name=l76 sig_type=std_logic lab=held_down}
T {on top: no charge sharing while held} 40 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 250 0 0 {name=Nheld_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 300 250 0 0 {name=l77 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 340 220 0 1 {name=l78 sig_type=std_logic lab=held_down}
C {lab_pin.sym} 340 250 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 280 0 1 {name=l80 sig_type=std_logic lab=vss}
T {twice: clears before the sample} 300 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 580 250 0 0 {name=Nwrite_p1 model=pmos_lvt nfin=3 nf=1}
C {lab_pin.sym} 560 250 0 0 {name=l81 sig_type=std_logic lab=pulse_held}
C {lab_pin.sym} 600 220 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 250 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 1 {name=l84 sig_type=std_logic lab=write_up}
T {three fins: wins over the keeper} 560 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 250 0 0 {name=Nwrite_p2 model=pmos_lvt nfin=3 nf=1}
C {lab_pin.sym} 820 250 0 0 {name=l85 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 860 220 0 1 {name=l86 sig_type=std_logic lab=write_up}
C {lab_pin.sym} 860 250 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 280 0 1 {name=l88 sig_type=std_logic lab=state}
T {three fins: wins over the keeper} 820 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 250 0 0 {name=Nwrite_n1 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1080 250 0 0 {name=l89 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1120 220 0 1 {name=l90 sig_type=std_logic lab=state}
C {lab_pin.sym} 1120 250 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l92 sig_type=std_logic lab=write_down}
T {twice: wins over the keeper} 1080 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1360 250 0 0 {name=Nwrite_n2 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1340 250 0 0 {name=l93 sig_type=std_logic lab=pulse_held}
C {lab_pin.sym} 1380 220 0 1 {name=l94 sig_type=std_logic lab=write_down}
C {lab_pin.sym} 1380 250 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 280 0 1 {name=l96 sig_type=std_logic lab=vss}
T {twice: wins over the keeper} 1340 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1620 250 0 0 {name=Nhold_inv_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1600 250 0 0 {name=l97 sig_type=std_logic lab=state}
C {lab_pin.sym} 1640 220 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 250 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 280 0 1 {name=l100 sig_type=std_logic lab=phase_b}
T {minimum: feedback only} 1600 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1880 250 0 0 {name=Nhold_inv_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1860 250 0 0 {name=l101 sig_type=std_logic lab=state}
C {lab_pin.sym} 1900 220 0 1 {name=l102 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 1900 250 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 280 0 1 {name=l104 sig_type=std_logic lab=vss}
T {minimum: feedback only} 1860 295 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2140 250 0 0 {name=Nkeep_p model=pmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 2120 250 0 0 {name=l105 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 2160 220 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 250 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 280 0 1 {name=l108 sig_type=std_logic lab=state}
T {rvt: weak keeper} 2120 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2400 250 0 0 {name=Nkeep_n model=nmos_rvt nfin=1 nf=1}
C {lab_pin.sym} 2380 250 0 0 {name=l109 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 2420 220 0 1 {name=l110 sig_type=std_logic lab=state}
C {lab_pin.sym} 2420 250 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 280 0 1 {name=l112 sig_type=std_logic lab=vss}
T {rvt: weak keeper} 2380 295 0 0 0.15 0.15 {}
T {wire loads} -300 360 0 0 0.25 0.25 {}
C {devices/wire.sym} -200 420 0 0 {name=Cw1}
C {lab_pin.sym} -200 400 0 1 {name=l113 sig_type=std_logic lab=either_up}
C {lab_pin.sym} -200 430 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/wire.sym} -80 420 0 0 {name=Cw2}
C {lab_pin.sym} -80 400 0 1 {name=l115 sig_type=std_logic lab=held_down}
C {lab_pin.sym} -80 430 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/wire.sym} 40 420 0 0 {name=Cw3}
C {lab_pin.sym} 40 400 0 1 {name=l117 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 40 430 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/wire.sym} 160 420 0 0 {name=Cw4}
C {lab_pin.sym} 160 400 0 1 {name=l119 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 160 430 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 420 0 0 {name=Cw5}
C {lab_pin.sym} 280 400 0 1 {name=l121 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 280 430 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/wire.sym} 400 420 0 0 {name=Cw6}
C {lab_pin.sym} 400 400 0 1 {name=l123 sig_type=std_logic lab=pulse_held}
C {lab_pin.sym} 400 430 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/wire.sym} 520 420 0 0 {name=Cw7}
C {lab_pin.sym} 520 400 0 1 {name=l125 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 520 430 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/wire.sym} 640 420 0 0 {name=Cw8}
C {lab_pin.sym} 640 400 0 1 {name=l127 sig_type=std_logic lab=replica1_down}
C {lab_pin.sym} 640 430 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/wire.sym} 760 420 0 0 {name=Cw9}
C {lab_pin.sym} 760 400 0 1 {name=l129 sig_type=std_logic lab=replica2}
C {lab_pin.sym} 760 430 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/wire.sym} 880 420 0 0 {name=Cw10}
C {lab_pin.sym} 880 400 0 1 {name=l131 sig_type=std_logic lab=replica2_down}
C {lab_pin.sym} 880 430 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1000 420 0 0 {name=Cw11}
C {lab_pin.sym} 1000 400 0 1 {name=l133 sig_type=std_logic lab=replica3}
C {lab_pin.sym} 1000 430 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1120 420 0 0 {name=Cw12}
C {lab_pin.sym} 1120 400 0 1 {name=l135 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1120 430 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1240 420 0 0 {name=Cw13}
C {lab_pin.sym} 1240 400 0 1 {name=l137 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1240 430 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1360 420 0 0 {name=Cw14}
C {lab_pin.sym} 1360 400 0 1 {name=l139 sig_type=std_logic lab=write_down}
C {lab_pin.sym} 1360 430 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1480 420 0 0 {name=Cw15}
C {lab_pin.sym} 1480 400 0 1 {name=l141 sig_type=std_logic lab=write_up}
C {lab_pin.sym} 1480 430 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2660 250 0 0 {name=Nout_p model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 2640 250 0 0 {name=l143 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 2680 220 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 250 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 280 0 1 {name=l146 sig_type=std_logic lab=phase_ok}
T {output inverter: the write's charge sharing on state stays off phase_ok} 2640 295 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2920 250 0 0 {name=Nout_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2900 250 0 0 {name=l147 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 2940 220 0 1 {name=l148 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 2940 250 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 280 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/wire.sym} 1600 420 0 0 {name=Cw16}
C {lab_pin.sym} 1600 400 0 1 {name=l151 sig_type=std_logic lab=state}
C {lab_pin.sym} 1600 430 0 1 {name=l152 sig_type=std_logic lab=vss}
