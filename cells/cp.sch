v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=upb}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=dn}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=dnb}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=icp0}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=icp1}
C {ipin.sym} -500 -180 0 0 {name=p7 lab=icp2}
C {ipin.sym} -500 -160 0 0 {name=p8 lab=icp3}
C {ipin.sym} -500 -140 0 0 {name=p9 lab=icp4}
C {ipin.sym} -500 -120 0 0 {name=p10 lab=icp5}
C {opin.sym} -500 -100 0 0 {name=p11 lab=out}
C {iopin.sym} -500 -80 0 0 {name=p12 lab=dummy}
C {ipin.sym} -500 -60 0 0 {name=p13 lab=nbias}
C {ipin.sym} -500 -40 0 0 {name=p14 lab=pbias}
C {iopin.sym} -500 -20 0 0 {name=p15 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p16 lab=vss}
T {code leg 0} -300 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 0 0 0 {name=Nleg0 model=nmos_lvt nfin=4 nf=1}
C {lab_pin.sym} -220 0 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 -30 0 1 {name=l2 sig_type=std_logic lab=leg0_mid}
C {lab_pin.sym} -180 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 bias unit} -220 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 0 0 0 {name=Nleg0_cascode model=nmos_slvt nfin=4 nf=2}
C {lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 -30 0 1 {name=l6 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 240 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l8 sig_type=std_logic lab=leg0_mid}
T {slvt, twice the width: holds the lower drain flat} 200 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 0 0 0 {name=Ncode0 model=nmos_rvt nfin=2 nf=1}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 660 -30 0 1 {name=l10 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l12 sig_type=std_logic lab=leg0}
T {rvt: low leakage when off at 125 C} 620 45 0 0 0.15 0.15 {}
T {code leg 1} -300 150 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 260 0 0 {name=Nleg1 model=nmos_lvt nfin=4 nf=2}
C {lab_pin.sym} -220 260 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 230 0 1 {name=l14 sig_type=std_logic lab=leg1_mid}
C {lab_pin.sym} -180 260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 290 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2 bias units} -220 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 260 0 0 {name=Nleg1_cascode model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 200 260 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 230 0 1 {name=l18 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 240 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 290 0 1 {name=l20 sig_type=std_logic lab=leg1_mid}
T {slvt, twice the width: holds the lower drain flat} 200 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 260 0 0 {name=Ncode1 model=nmos_rvt nfin=2 nf=1}
C {lab_pin.sym} 620 260 0 0 {name=l21 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 660 230 0 1 {name=l22 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 290 0 1 {name=l24 sig_type=std_logic lab=leg1}
T {rvt: low leakage when off at 125 C} 620 305 0 0 0.15 0.15 {}
T {code leg 2} -300 410 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 520 0 0 {name=Nleg2 model=nmos_lvt nfin=4 nf=4}
C {lab_pin.sym} -220 520 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 490 0 1 {name=l26 sig_type=std_logic lab=leg2_mid}
C {lab_pin.sym} -180 520 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 550 0 1 {name=l28 sig_type=std_logic lab=vss}
T {4 bias units} -220 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 520 0 0 {name=Nleg2_cascode model=nmos_slvt nfin=4 nf=8}
C {lab_pin.sym} 200 520 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 490 0 1 {name=l30 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 240 520 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 550 0 1 {name=l32 sig_type=std_logic lab=leg2_mid}
T {slvt, twice the width: holds the lower drain flat} 200 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 520 0 0 {name=Ncode2 model=nmos_rvt nfin=2 nf=1}
C {lab_pin.sym} 620 520 0 0 {name=l33 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 660 490 0 1 {name=l34 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 520 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 550 0 1 {name=l36 sig_type=std_logic lab=leg2}
T {rvt: low leakage when off at 125 C} 620 565 0 0 0.15 0.15 {}
T {code leg 3} -300 670 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 780 0 0 {name=Nleg3 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} -220 780 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 750 0 1 {name=l38 sig_type=std_logic lab=leg3_mid}
C {lab_pin.sym} -180 780 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 810 0 1 {name=l40 sig_type=std_logic lab=vss}
T {8 bias units} -220 825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 780 0 0 {name=Nleg3_cascode model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 200 780 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 750 0 1 {name=l42 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 240 780 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 810 0 1 {name=l44 sig_type=std_logic lab=leg3_mid}
T {slvt, twice the width: holds the lower drain flat} 200 825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 780 0 0 {name=Ncode3 model=nmos_rvt nfin=2 nf=2}
C {lab_pin.sym} 620 780 0 0 {name=l45 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 660 750 0 1 {name=l46 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 780 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 810 0 1 {name=l48 sig_type=std_logic lab=leg3}
T {rvt: low leakage when off at 125 C} 620 825 0 0 0.15 0.15 {}
T {code leg 4} -300 930 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 1040 0 0 {name=Nleg4 model=nmos_lvt nfin=4 nf=16}
C {lab_pin.sym} -220 1040 0 0 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 1010 0 1 {name=l50 sig_type=std_logic lab=leg4_mid}
C {lab_pin.sym} -180 1040 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1070 0 1 {name=l52 sig_type=std_logic lab=vss}
T {16 bias units} -220 1085 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 1040 0 0 {name=Nleg4_cascode model=nmos_slvt nfin=4 nf=32}
C {lab_pin.sym} 200 1040 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 1010 0 1 {name=l54 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 240 1040 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1070 0 1 {name=l56 sig_type=std_logic lab=leg4_mid}
T {slvt, twice the width: holds the lower drain flat} 200 1085 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1040 0 0 {name=Ncode4 model=nmos_rvt nfin=2 nf=4}
C {lab_pin.sym} 620 1040 0 0 {name=l57 sig_type=std_logic lab=icp4}
C {lab_pin.sym} 660 1010 0 1 {name=l58 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 1040 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1070 0 1 {name=l60 sig_type=std_logic lab=leg4}
T {rvt: low leakage when off at 125 C} 620 1085 0 0 0.15 0.15 {}
T {code leg 5} -300 1190 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 1300 0 0 {name=Nleg5 model=nmos_lvt nfin=4 nf=32}
C {lab_pin.sym} -220 1300 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 1270 0 1 {name=l62 sig_type=std_logic lab=leg5_mid}
C {lab_pin.sym} -180 1300 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1330 0 1 {name=l64 sig_type=std_logic lab=vss}
T {32 bias units} -220 1345 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 1300 0 0 {name=Nleg5_cascode model=nmos_slvt nfin=4 nf=64}
C {lab_pin.sym} 200 1300 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 1270 0 1 {name=l66 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 240 1300 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1330 0 1 {name=l68 sig_type=std_logic lab=leg5_mid}
T {slvt, twice the width: holds the lower drain flat} 200 1345 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1300 0 0 {name=Ncode5 model=nmos_rvt nfin=2 nf=8}
C {lab_pin.sym} 620 1300 0 0 {name=l69 sig_type=std_logic lab=icp5}
C {lab_pin.sym} 660 1270 0 1 {name=l70 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 1300 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1330 0 1 {name=l72 sig_type=std_logic lab=leg5}
T {rvt: low leakage when off at 125 C} 620 1345 0 0 0.15 0.15 {}
T {source mirror} -300 1450 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1560 0 0 {name=Nsum1 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} -220 1560 0 0 {name=l5000 sig_type=std_logic lab=pref}
C {lab_pin.sym} -180 1530 0 1 {name=l5001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1560 0 1 {name=l5002 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1590 0 1 {name=l5003 sig_type=std_logic lab=sum_mid}
T {four of 8 units, each its own offset; rvt: sums the legs, little leakage hot} -220 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 1560 0 0 {name=Nsum2 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 1880 1560 0 0 {name=l5004 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1920 1530 0 1 {name=l5005 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1560 0 1 {name=l5006 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1590 0 1 {name=l5007 sig_type=std_logic lab=sum_mid}
T {as Nsum1} 1880 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 1560 0 0 {name=Nsum3 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 2300 1560 0 0 {name=l5008 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2340 1530 0 1 {name=l5009 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1560 0 1 {name=l5010 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1590 0 1 {name=l5011 sig_type=std_logic lab=sum_mid}
T {as Nsum1} 2300 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 1560 0 0 {name=Nsum4 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 2720 1560 0 0 {name=l5012 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2760 1530 0 1 {name=l5013 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1560 0 1 {name=l5014 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1590 0 1 {name=l5015 sig_type=std_logic lab=sum_mid}
T {as Nsum1} 2720 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 1560 0 0 {name=Nsum_cascode1 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 200 1560 0 0 {name=l5016 sig_type=std_logic lab=pref}
C {lab_pin.sym} 240 1530 0 1 {name=l5017 sig_type=std_logic lab=sum_mid}
C {lab_pin.sym} 240 1560 0 1 {name=l5018 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1590 0 1 {name=l5019 sig_type=std_logic lab=pref}
T {four of 4 units, slvt; half the width of Nsum} 200 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3160 1560 0 0 {name=Nsum_cascode2 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3140 1560 0 0 {name=l5020 sig_type=std_logic lab=pref}
C {lab_pin.sym} 3180 1530 0 1 {name=l5021 sig_type=std_logic lab=sum_mid}
C {lab_pin.sym} 3180 1560 0 1 {name=l5022 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 1590 0 1 {name=l5023 sig_type=std_logic lab=pref}
T {as Nsum_cascode1} 3140 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3580 1560 0 0 {name=Nsum_cascode3 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3560 1560 0 0 {name=l5024 sig_type=std_logic lab=pref}
C {lab_pin.sym} 3600 1530 0 1 {name=l5025 sig_type=std_logic lab=sum_mid}
C {lab_pin.sym} 3600 1560 0 1 {name=l5026 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 1590 0 1 {name=l5027 sig_type=std_logic lab=pref}
T {as Nsum_cascode1} 3560 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4000 1560 0 0 {name=Nsum_cascode4 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3980 1560 0 0 {name=l5028 sig_type=std_logic lab=pref}
C {lab_pin.sym} 4020 1530 0 1 {name=l5029 sig_type=std_logic lab=sum_mid}
C {lab_pin.sym} 4020 1560 0 1 {name=l5030 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1590 0 1 {name=l5031 sig_type=std_logic lab=pref}
T {as Nsum_cascode1} 3980 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 1560 0 0 {name=Nsource1 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 620 1560 0 0 {name=l5032 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 1530 0 1 {name=l5033 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1560 0 1 {name=l5034 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1590 0 1 {name=l5035 sig_type=std_logic lab=source_mid}
T {four of 8 units, each its own offset; equal to Nsum} 620 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4420 1560 0 0 {name=Nsource2 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 4400 1560 0 0 {name=l5036 sig_type=std_logic lab=pref}
C {lab_pin.sym} 4440 1530 0 1 {name=l5037 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 1560 0 1 {name=l5038 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 1590 0 1 {name=l5039 sig_type=std_logic lab=source_mid}
T {as Nsource1} 4400 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4840 1560 0 0 {name=Nsource3 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 4820 1560 0 0 {name=l5040 sig_type=std_logic lab=pref}
C {lab_pin.sym} 4860 1530 0 1 {name=l5041 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 1560 0 1 {name=l5042 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 1590 0 1 {name=l5043 sig_type=std_logic lab=source_mid}
T {as Nsource1} 4820 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5260 1560 0 0 {name=Nsource4 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 5240 1560 0 0 {name=l5044 sig_type=std_logic lab=pref}
C {lab_pin.sym} 5280 1530 0 1 {name=l5045 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 1560 0 1 {name=l5046 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 1590 0 1 {name=l5047 sig_type=std_logic lab=source_mid}
T {as Nsource1} 5240 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 1560 0 0 {name=Nsource_cascode1 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 1040 1560 0 0 {name=l5048 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1080 1530 0 1 {name=l5049 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 1080 1560 0 1 {name=l5050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1590 0 1 {name=l5051 sig_type=std_logic lab=psource}
T {four of 4 units, slvt; half the width of Nsource} 1040 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5680 1560 0 0 {name=Nsource_cascode2 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 5660 1560 0 0 {name=l5052 sig_type=std_logic lab=pref}
C {lab_pin.sym} 5700 1530 0 1 {name=l5053 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 5700 1560 0 1 {name=l5054 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 1590 0 1 {name=l5055 sig_type=std_logic lab=psource}
T {as Nsource_cascode1} 5660 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6100 1560 0 0 {name=Nsource_cascode3 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 6080 1560 0 0 {name=l5056 sig_type=std_logic lab=pref}
C {lab_pin.sym} 6120 1530 0 1 {name=l5057 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 6120 1560 0 1 {name=l5058 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 1590 0 1 {name=l5059 sig_type=std_logic lab=psource}
T {as Nsource_cascode1} 6080 1605 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6520 1560 0 0 {name=Nsource_cascode4 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 6500 1560 0 0 {name=l5060 sig_type=std_logic lab=pref}
C {lab_pin.sym} 6540 1530 0 1 {name=l5061 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 6540 1560 0 1 {name=l5062 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 1590 0 1 {name=l5063 sig_type=std_logic lab=psource}
T {as Nsource_cascode1} 6500 1605 0 0 0.15 0.15 {}
T {sink mirror} -300 1710 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1820 0 0 {name=Ntransfer1 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} -220 1820 0 0 {name=l5064 sig_type=std_logic lab=pref}
C {lab_pin.sym} -180 1790 0 1 {name=l5065 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1820 0 1 {name=l5066 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1850 0 1 {name=l5067 sig_type=std_logic lab=transfer_mid}
T {four of 8 units, each its own offset; equal to Nsum} -220 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 1820 0 0 {name=Ntransfer2 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 1880 1820 0 0 {name=l5068 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1920 1790 0 1 {name=l5069 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1820 0 1 {name=l5070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1850 0 1 {name=l5071 sig_type=std_logic lab=transfer_mid}
T {as Ntransfer1} 1880 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 1820 0 0 {name=Ntransfer3 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 2300 1820 0 0 {name=l5072 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2340 1790 0 1 {name=l5073 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1820 0 1 {name=l5074 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1850 0 1 {name=l5075 sig_type=std_logic lab=transfer_mid}
T {as Ntransfer1} 2300 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 1820 0 0 {name=Ntransfer4 model=pmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 2720 1820 0 0 {name=l5076 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2760 1790 0 1 {name=l5077 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1820 0 1 {name=l5078 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1850 0 1 {name=l5079 sig_type=std_logic lab=transfer_mid}
T {as Ntransfer1} 2720 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 1820 0 0 {name=Ntransfer_cascode1 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 200 1820 0 0 {name=l5080 sig_type=std_logic lab=pref}
C {lab_pin.sym} 240 1790 0 1 {name=l5081 sig_type=std_logic lab=transfer_mid}
C {lab_pin.sym} 240 1820 0 1 {name=l5082 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1850 0 1 {name=l5083 sig_type=std_logic lab=nref}
T {four of 4 units, slvt; half the width of Ntransfer} 200 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3160 1820 0 0 {name=Ntransfer_cascode2 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3140 1820 0 0 {name=l5084 sig_type=std_logic lab=pref}
C {lab_pin.sym} 3180 1790 0 1 {name=l5085 sig_type=std_logic lab=transfer_mid}
C {lab_pin.sym} 3180 1820 0 1 {name=l5086 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 1850 0 1 {name=l5087 sig_type=std_logic lab=nref}
T {as Ntransfer_cascode1} 3140 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3580 1820 0 0 {name=Ntransfer_cascode3 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3560 1820 0 0 {name=l5088 sig_type=std_logic lab=pref}
C {lab_pin.sym} 3600 1790 0 1 {name=l5089 sig_type=std_logic lab=transfer_mid}
C {lab_pin.sym} 3600 1820 0 1 {name=l5090 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 1850 0 1 {name=l5091 sig_type=std_logic lab=nref}
T {as Ntransfer_cascode1} 3560 1865 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4000 1820 0 0 {name=Ntransfer_cascode4 model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3980 1820 0 0 {name=l5092 sig_type=std_logic lab=pref}
C {lab_pin.sym} 4020 1790 0 1 {name=l5093 sig_type=std_logic lab=transfer_mid}
C {lab_pin.sym} 4020 1820 0 1 {name=l5094 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1850 0 1 {name=l5095 sig_type=std_logic lab=nref}
T {as Ntransfer_cascode1} 3980 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1820 0 0 {name=Nsinkref1 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 620 1820 0 0 {name=l5096 sig_type=std_logic lab=nref}
C {lab_pin.sym} 660 1790 0 1 {name=l5097 sig_type=std_logic lab=sinkref_mid}
C {lab_pin.sym} 660 1820 0 1 {name=l5098 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1850 0 1 {name=l5099 sig_type=std_logic lab=vss}
T {four of 8 units, each its own offset; rvt: weak inversion up to 75 uA} 620 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4420 1820 0 0 {name=Nsinkref2 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 4400 1820 0 0 {name=l5100 sig_type=std_logic lab=nref}
C {lab_pin.sym} 4440 1790 0 1 {name=l5101 sig_type=std_logic lab=sinkref_mid}
C {lab_pin.sym} 4440 1820 0 1 {name=l5102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 1850 0 1 {name=l5103 sig_type=std_logic lab=vss}
T {as Nsinkref1} 4400 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4840 1820 0 0 {name=Nsinkref3 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 4820 1820 0 0 {name=l5104 sig_type=std_logic lab=nref}
C {lab_pin.sym} 4860 1790 0 1 {name=l5105 sig_type=std_logic lab=sinkref_mid}
C {lab_pin.sym} 4860 1820 0 1 {name=l5106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 1850 0 1 {name=l5107 sig_type=std_logic lab=vss}
T {as Nsinkref1} 4820 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5260 1820 0 0 {name=Nsinkref4 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 5240 1820 0 0 {name=l5108 sig_type=std_logic lab=nref}
C {lab_pin.sym} 5280 1790 0 1 {name=l5109 sig_type=std_logic lab=sinkref_mid}
C {lab_pin.sym} 5280 1820 0 1 {name=l5110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 1850 0 1 {name=l5111 sig_type=std_logic lab=vss}
T {as Nsinkref1} 5240 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 1820 0 0 {name=Nsinkref_cascode1 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 1040 1820 0 0 {name=l5112 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1080 1790 0 1 {name=l5113 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1080 1820 0 1 {name=l5114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1850 0 1 {name=l5115 sig_type=std_logic lab=sinkref_mid}
T {four of 4 units, slvt; half the width of Nsinkref} 1040 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5680 1820 0 0 {name=Nsinkref_cascode2 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 5660 1820 0 0 {name=l5116 sig_type=std_logic lab=nref}
C {lab_pin.sym} 5700 1790 0 1 {name=l5117 sig_type=std_logic lab=nref}
C {lab_pin.sym} 5700 1820 0 1 {name=l5118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5700 1850 0 1 {name=l5119 sig_type=std_logic lab=sinkref_mid}
T {as Nsinkref_cascode1} 5660 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6100 1820 0 0 {name=Nsinkref_cascode3 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 6080 1820 0 0 {name=l5120 sig_type=std_logic lab=nref}
C {lab_pin.sym} 6120 1790 0 1 {name=l5121 sig_type=std_logic lab=nref}
C {lab_pin.sym} 6120 1820 0 1 {name=l5122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6120 1850 0 1 {name=l5123 sig_type=std_logic lab=sinkref_mid}
T {as Nsinkref_cascode1} 6080 1865 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6520 1820 0 0 {name=Nsinkref_cascode4 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 6500 1820 0 0 {name=l5124 sig_type=std_logic lab=nref}
C {lab_pin.sym} 6540 1790 0 1 {name=l5125 sig_type=std_logic lab=nref}
C {lab_pin.sym} 6540 1820 0 1 {name=l5126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6540 1850 0 1 {name=l5127 sig_type=std_logic lab=sinkref_mid}
T {as Nsinkref_cascode1} 6500 1865 0 0 0.15 0.15 {}
T {sink} -300 1970 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 2080 0 0 {name=Nsink1 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} -220 2080 0 0 {name=l5128 sig_type=std_logic lab=nref}
C {lab_pin.sym} -180 2050 0 1 {name=l5129 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} -180 2080 0 1 {name=l5130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 2110 0 1 {name=l5131 sig_type=std_logic lab=vss}
T {four of 8 units, each its own offset; equal to Nsinkref} -220 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 2080 0 0 {name=Nsink2 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 1880 2080 0 0 {name=l5132 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1920 2050 0 1 {name=l5133 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 1920 2080 0 1 {name=l5134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2110 0 1 {name=l5135 sig_type=std_logic lab=vss}
T {as Nsink1} 1880 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 2080 0 0 {name=Nsink3 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 2300 2080 0 0 {name=l5136 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2340 2050 0 1 {name=l5137 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 2340 2080 0 1 {name=l5138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 2110 0 1 {name=l5139 sig_type=std_logic lab=vss}
T {as Nsink1} 2300 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 2080 0 0 {name=Nsink4 model=nmos_rvt nfin=4 nf=8}
C {lab_pin.sym} 2720 2080 0 0 {name=l5140 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2760 2050 0 1 {name=l5141 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 2760 2080 0 1 {name=l5142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 2110 0 1 {name=l5143 sig_type=std_logic lab=vss}
T {as Nsink1} 2720 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 2080 0 0 {name=Nsink_cascode1 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 200 2080 0 0 {name=l5144 sig_type=std_logic lab=nref}
C {lab_pin.sym} 240 2050 0 1 {name=l5145 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 240 2080 0 1 {name=l5146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2110 0 1 {name=l5147 sig_type=std_logic lab=sink_mid}
T {four of 4 units, slvt; half the width of Nsink} 200 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3160 2080 0 0 {name=Nsink_cascode2 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3140 2080 0 0 {name=l5148 sig_type=std_logic lab=nref}
C {lab_pin.sym} 3180 2050 0 1 {name=l5149 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3180 2080 0 1 {name=l5150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 2110 0 1 {name=l5151 sig_type=std_logic lab=sink_mid}
T {as Nsink_cascode1} 3140 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3580 2080 0 0 {name=Nsink_cascode3 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3560 2080 0 0 {name=l5152 sig_type=std_logic lab=nref}
C {lab_pin.sym} 3600 2050 0 1 {name=l5153 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3600 2080 0 1 {name=l5154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 2110 0 1 {name=l5155 sig_type=std_logic lab=sink_mid}
T {as Nsink_cascode1} 3560 2125 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 2080 0 0 {name=Nsink_cascode4 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 3980 2080 0 0 {name=l5156 sig_type=std_logic lab=nref}
C {lab_pin.sym} 4020 2050 0 1 {name=l5157 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 4020 2080 0 1 {name=l5158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 2110 0 1 {name=l5159 sig_type=std_logic lab=sink_mid}
T {as Nsink_cascode1} 3980 2125 0 0 0.15 0.15 {}
T {steering} -300 2230 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 2340 0 0 {name=Nup model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} -220 2340 0 0 {name=l113 sig_type=std_logic lab=upb}
C {lab_pin.sym} -180 2310 0 1 {name=l114 sig_type=std_logic lab=psource}
C {lab_pin.sym} -180 2340 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2370 0 1 {name=l116 sig_type=std_logic lab=out}
T {slvt, 16 fins: conducts early in the gate swing, small switch node} -220 2385 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 2340 0 0 {name=Nupidle model=pmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 200 2340 0 0 {name=l117 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 240 2310 0 1 {name=l118 sig_type=std_logic lab=psource}
C {lab_pin.sym} 240 2340 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2370 0 1 {name=l120 sig_type=std_logic lab=dummy}
T {equal to Nup} 200 2385 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 2340 0 0 {name=Ndown model=nmos_slvt nfin=4 nf=2}
C {lab_pin.sym} 620 2340 0 0 {name=l121 sig_type=std_logic lab=dn}
C {lab_pin.sym} 660 2310 0 1 {name=l122 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 2340 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2370 0 1 {name=l124 sig_type=std_logic lab=nsink}
T {slvt, 8 fins: its fixed charge a cycle grows with its width} 620 2385 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 2340 0 0 {name=Ndownidle model=nmos_slvt nfin=4 nf=2}
C {lab_pin.sym} 1040 2340 0 0 {name=l125 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1080 2310 0 1 {name=l126 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1080 2340 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 2370 0 1 {name=l128 sig_type=std_logic lab=nsink}
T {equal to Ndown} 1040 2385 0 0 0.15 0.15 {}
T {idle delay} -300 2440 0 0 0.2 0.2 {}
T {The up idle switch turns off two single-fin inverters after up, so Nup is fully on first and psource never floats.
dnb already lags dn by one stage on the down side.} -300 2460 0 0 0.15 0.15 {}
C {devices/pfet.sym} -200 2520 0 0 {name=Nup_delay_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 2520 0 0 {name=l201 sig_type=std_logic lab=up}
C {lab_pin.sym} -180 2490 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2520 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2550 0 1 {name=l204 sig_type=std_logic lab=up_delay}
T {one fin: a slow idle edge} -220 2565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 2520 0 0 {name=Nup_delay_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 200 2520 0 0 {name=l205 sig_type=std_logic lab=up}
C {lab_pin.sym} 240 2490 0 1 {name=l206 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 240 2520 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2550 0 1 {name=l208 sig_type=std_logic lab=vss}
T {one fin: a slow idle edge} 200 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 2520 0 0 {name=Nup_late_p model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 620 2520 0 0 {name=l209 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 660 2490 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2520 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2550 0 1 {name=l212 sig_type=std_logic lab=up_late}
T {one fin into the 16-fin idle gate} 620 2565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 2520 0 0 {name=Nup_late_n model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1040 2520 0 0 {name=l213 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 1080 2490 0 1 {name=l214 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 1080 2520 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 2550 0 1 {name=l216 sig_type=std_logic lab=vss}
T {one fin into the 16-fin idle gate} 1040 2565 0 0 0.15 0.15 {}
C {devices/wire.sym} -200 2600 0 0 {name=Cw1}
C {lab_pin.sym} -200 2580 0 1 {name=l129 sig_type=std_logic lab=leg0_mid}
C {lab_pin.sym} -200 2610 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 2600 0 0 {name=Cw2}
C {lab_pin.sym} -40 2580 0 1 {name=l131 sig_type=std_logic lab=leg0}
C {lab_pin.sym} -40 2610 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 2600 0 0 {name=Cw3}
C {lab_pin.sym} 120 2580 0 1 {name=l133 sig_type=std_logic lab=pref}
C {lab_pin.sym} 120 2610 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 2600 0 0 {name=Cw4}
C {lab_pin.sym} 280 2580 0 1 {name=l135 sig_type=std_logic lab=leg1_mid}
C {lab_pin.sym} 280 2610 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 2600 0 0 {name=Cw5}
C {lab_pin.sym} 440 2580 0 1 {name=l137 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 440 2610 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 2600 0 0 {name=Cw6}
C {lab_pin.sym} 600 2580 0 1 {name=l139 sig_type=std_logic lab=leg2_mid}
C {lab_pin.sym} 600 2610 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/wire.sym} -200 2700 0 0 {name=Cw7}
C {lab_pin.sym} -200 2680 0 1 {name=l141 sig_type=std_logic lab=leg2}
C {lab_pin.sym} -200 2710 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 2700 0 0 {name=Cw8}
C {lab_pin.sym} -40 2680 0 1 {name=l143 sig_type=std_logic lab=leg3_mid}
C {lab_pin.sym} -40 2710 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 2700 0 0 {name=Cw9}
C {lab_pin.sym} 120 2680 0 1 {name=l145 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 120 2710 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 2700 0 0 {name=Cw10}
C {lab_pin.sym} 280 2680 0 1 {name=l147 sig_type=std_logic lab=leg4_mid}
C {lab_pin.sym} 280 2710 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 2700 0 0 {name=Cw11}
C {lab_pin.sym} 440 2680 0 1 {name=l149 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 440 2710 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 2700 0 0 {name=Cw12}
C {lab_pin.sym} 600 2680 0 1 {name=l151 sig_type=std_logic lab=leg5_mid}
C {lab_pin.sym} 600 2710 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/wire.sym} -200 2800 0 0 {name=Cw13}
C {lab_pin.sym} -200 2780 0 1 {name=l153 sig_type=std_logic lab=leg5}
C {lab_pin.sym} -200 2810 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 2800 0 0 {name=Cw14}
C {lab_pin.sym} -40 2780 0 1 {name=l155 sig_type=std_logic lab=sum_mid}
C {lab_pin.sym} -40 2810 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 2800 0 0 {name=Cw15}
C {lab_pin.sym} 120 2780 0 1 {name=l157 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 120 2810 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 2800 0 0 {name=Cw16}
C {lab_pin.sym} 280 2780 0 1 {name=l159 sig_type=std_logic lab=psource}
C {lab_pin.sym} 280 2810 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 2800 0 0 {name=Cw17}
C {lab_pin.sym} 440 2780 0 1 {name=l161 sig_type=std_logic lab=transfer_mid}
C {lab_pin.sym} 440 2810 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 2800 0 0 {name=Cw18}
C {lab_pin.sym} 600 2780 0 1 {name=l163 sig_type=std_logic lab=nref}
C {lab_pin.sym} 600 2810 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/wire.sym} -200 2900 0 0 {name=Cw19}
C {lab_pin.sym} -200 2880 0 1 {name=l165 sig_type=std_logic lab=sinkref_mid}
C {lab_pin.sym} -200 2910 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 2900 0 0 {name=Cw20}
C {lab_pin.sym} -40 2880 0 1 {name=l167 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} -40 2910 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 2900 0 0 {name=Cw21}
C {lab_pin.sym} 120 2880 0 1 {name=l169 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 120 2910 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 2900 0 0 {name=Cw22}
C {lab_pin.sym} 280 2880 0 1 {name=l171 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 2910 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 2900 0 0 {name=Cw23}
C {lab_pin.sym} 440 2880 0 1 {name=l217 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 440 2910 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 2900 0 0 {name=Cw24}
C {lab_pin.sym} 600 2880 0 1 {name=l219 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 600 2910 0 1 {name=l220 sig_type=std_logic lab=vss}
