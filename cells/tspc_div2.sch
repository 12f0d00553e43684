v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide by two} -700 -480 0 0 0.4 0.4 {}
T {sampling latch} -300 -380 0 0 0.2 0.2 {}
T {precharged stage} 100 -380 0 0 0.2 0.2 {}
T {output latch} 500 -380 0 0 0.2 0.2 {}
T {output buffers} 900 -380 0 0 0.2 0.2 {}
T {wire loads} -300 200 0 0 0.2 0.2 {}
T {Keep the clocked device Nmn8 next to state. At the bottom of the stack
it let a floating state share charge with the foot when clk fell (0.19 V drop).} 500 120 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -700 -380 0 0 {name=p2 lab=q}
C {opin.sym} -700 -360 0 0 {name=p3 lab=qb}
C {iopin.sym} -700 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -700 -320 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} -300 -300 0 0 {name=Nmp1 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -320 -300 0 0 {name=l1 sig_type=std_logic lab=state}
C {lab_pin.sym} -280 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l4 sig_type=std_logic lab=sample_top}
T {same as Nmp2 in series} -230 -310 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 -180 0 0 {name=Nmp2 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -320 -180 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -210 0 1 {name=l6 sig_type=std_logic lab=sample_top}
C {lab_pin.sym} -280 -180 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -150 0 1 {name=l8 sig_type=std_logic lab=sample}
T {two fins keep clk load near 0.1 fF} -230 -190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 -40 0 0 {name=Nmn3 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -320 -40 0 0 {name=l9 sig_type=std_logic lab=state}
C {lab_pin.sym} -280 -70 0 1 {name=l10 sig_type=std_logic lab=sample}
C {lab_pin.sym} -280 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -10 0 1 {name=l12 sig_type=std_logic lab=vss}
T {two fins outweigh the wire load} -230 -50 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 -300 0 0 {name=Nmp4 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 80 -300 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 -330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -270 0 1 {name=l16 sig_type=std_logic lab=precharge}
T {two fins keep clk load near 0.1 fF} 170 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 -160 0 0 {name=Nmn5 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 80 -160 0 0 {name=l17 sig_type=std_logic lab=sample}
C {lab_pin.sym} 120 -190 0 1 {name=l18 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 120 -160 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -130 0 1 {name=l20 sig_type=std_logic lab=precharge_foot}
T {same as Nmn6 in series} 170 -170 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 -40 0 0 {name=Nmn6 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 80 -40 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 -70 0 1 {name=l22 sig_type=std_logic lab=precharge_foot}
C {lab_pin.sym} 120 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -10 0 1 {name=l24 sig_type=std_logic lab=vss}
T {two fins keep clk load near 0.1 fF} 170 -50 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 -300 0 0 {name=Nmp7 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 480 -300 0 0 {name=l25 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 520 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l28 sig_type=std_logic lab=state}
T {two fins outweigh the wire load} 570 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 -160 0 0 {name=Nmn8 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 480 -160 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -190 0 1 {name=l30 sig_type=std_logic lab=state}
C {lab_pin.sym} 520 -160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -130 0 1 {name=l32 sig_type=std_logic lab=state_foot}
T {two fins keep clk load near 0.1 fF} 570 -170 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 -40 0 0 {name=Nmn9 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 480 -40 0 0 {name=l33 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 520 -70 0 1 {name=l34 sig_type=std_logic lab=state_foot}
C {lab_pin.sym} 520 -40 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -10 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same as Nmn8 in series} 570 -50 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 -300 0 0 {name=Nmp10 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 880 -300 0 0 {name=l37 sig_type=std_logic lab=state}
C {lab_pin.sym} 920 -330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l40 sig_type=std_logic lab=q}
T {two fins drive the next clk input} 970 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 -160 0 0 {name=Nmn10 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 880 -160 0 0 {name=l41 sig_type=std_logic lab=state}
C {lab_pin.sym} 920 -190 0 1 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -160 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -130 0 1 {name=l44 sig_type=std_logic lab=vss}
T {two fins drive the next clk input} 970 -170 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 -40 0 0 {name=Nmp11 model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 880 -40 0 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -70 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -40 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -10 0 1 {name=l48 sig_type=std_logic lab=qb}
T {two fins give qb the edges of q} 970 -50 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 100 0 0 {name=Nmn11 model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 880 100 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 70 0 1 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 100 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l52 sig_type=std_logic lab=vss}
T {two fins give qb the edges of q} 970 90 0 0 0.15 0.15 {}
C {devices/wire.sym} -300 260 0 0 {name=Cw1}
C {lab_pin.sym} -300 240 0 1 {name=l53 sig_type=std_logic lab=sample_top}
C {lab_pin.sym} -300 270 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/wire.sym} -150 260 0 0 {name=Cw2}
C {lab_pin.sym} -150 240 0 1 {name=l55 sig_type=std_logic lab=sample}
C {lab_pin.sym} -150 270 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/wire.sym} 0 260 0 0 {name=Cw3}
C {lab_pin.sym} 0 240 0 1 {name=l57 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 0 270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/wire.sym} 150 260 0 0 {name=Cw4}
C {lab_pin.sym} 150 240 0 1 {name=l59 sig_type=std_logic lab=precharge_foot}
C {lab_pin.sym} 150 270 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/wire.sym} 300 260 0 0 {name=Cw5}
C {lab_pin.sym} 300 240 0 1 {name=l61 sig_type=std_logic lab=state}
C {lab_pin.sym} 300 270 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/wire.sym} 450 260 0 0 {name=Cw6}
C {lab_pin.sym} 450 240 0 1 {name=l63 sig_type=std_logic lab=state_foot}
C {lab_pin.sym} 450 270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 260 0 0 {name=Cw7}
C {lab_pin.sym} 600 240 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 270 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/wire.sym} 750 260 0 0 {name=Cw8}
C {lab_pin.sym} 750 240 0 1 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 750 270 0 1 {name=l68 sig_type=std_logic lab=vss}
