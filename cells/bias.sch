v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weak-inversion beta multiplier} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=en}
C {opin.sym} -500 -280 0 0 {name=p2 lab=nbias}
C {opin.sym} -500 -260 0 0 {name=p3 lab=pbias}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=vss}
T {core pair} -300 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 0 0 0 {name=Nref1 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 0 0 0 {name=l6000 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 -30 0 1 {name=l6001 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -180 0 0 1 {name=l6002 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l6003 sig_type=std_logic lab=vss}
T {four single fins: 1 uA unit in weak inversion; nbias also sets the amplifier's tail} -220 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 0 0 0 {name=Nref2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 200 0 0 0 {name=l6004 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 -30 0 1 {name=l6005 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 240 0 0 1 {name=l6006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l6007 sig_type=std_logic lab=vss}
T {as Nref1} 200 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 0 0 0 {name=Nref3 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 620 0 0 0 {name=l6008 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 -30 0 1 {name=l6009 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 660 0 0 1 {name=l6010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l6011 sig_type=std_logic lab=vss}
T {as Nref1} 620 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 0 0 0 {name=Nref4 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1040 0 0 0 {name=l6012 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 -30 0 1 {name=l6013 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1080 0 0 1 {name=l6014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 30 0 1 {name=l6015 sig_type=std_logic lab=vss}
T {as Nref1} 1040 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 0 0 0 {name=Nref_cascode1 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1460 0 0 0 {name=l6016 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 -30 0 1 {name=l6017 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 0 0 1 {name=l6018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 30 0 1 {name=l6019 sig_type=std_logic lab=ref_mid}
T {slvt, twice the width of Nref: holds the lower drain flat} 1460 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 0 0 0 {name=Nref_cascode2 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1880 0 0 0 {name=l6020 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 -30 0 1 {name=l6021 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 0 0 1 {name=l6022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 30 0 1 {name=l6023 sig_type=std_logic lab=ref_mid}
T {as Nref_cascode1} 1880 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 0 0 0 {name=Nref_cascode3 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2300 0 0 0 {name=l6024 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2340 -30 0 1 {name=l6025 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2340 0 0 1 {name=l6026 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 30 0 1 {name=l6027 sig_type=std_logic lab=ref_mid}
T {as Nref_cascode1} 2300 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 0 0 0 {name=Nref_cascode4 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2720 0 0 0 {name=l6028 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2760 -30 0 1 {name=l6029 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2760 0 0 1 {name=l6030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 30 0 1 {name=l6031 sig_type=std_logic lab=ref_mid}
T {as Nref_cascode1} 2720 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} -200 260 0 0 {name=Nwide1 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} -220 260 0 0 {name=l6032 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 230 0 1 {name=l6033 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} -180 260 0 1 {name=l6034 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 290 0 1 {name=l6035 sig_type=std_logic lab=tail}
T {8 of 32 fins, K = 64: n VT ln K across Rref, twice that of K = 8} -220 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 260 0 0 {name=Nwide2 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 200 260 0 0 {name=l6036 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 230 0 1 {name=l6037 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 240 260 0 1 {name=l6038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 290 0 1 {name=l6039 sig_type=std_logic lab=tail}
T {as Nwide1} 200 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 260 0 0 {name=Nwide3 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 620 260 0 0 {name=l6040 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 230 0 1 {name=l6041 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 660 260 0 1 {name=l6042 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 290 0 1 {name=l6043 sig_type=std_logic lab=tail}
T {as Nwide1} 620 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 260 0 0 {name=Nwide4 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 1040 260 0 0 {name=l6044 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 230 0 1 {name=l6045 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 1080 260 0 1 {name=l6046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 290 0 1 {name=l6047 sig_type=std_logic lab=tail}
T {as Nwide1} 1040 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 260 0 0 {name=Nwide5 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 1460 260 0 0 {name=l6048 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 230 0 1 {name=l6049 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 1500 260 0 1 {name=l6050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 290 0 1 {name=l6051 sig_type=std_logic lab=tail}
T {as Nwide1} 1460 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 260 0 0 {name=Nwide6 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 1880 260 0 0 {name=l6052 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 230 0 1 {name=l6053 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 1920 260 0 1 {name=l6054 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 290 0 1 {name=l6055 sig_type=std_logic lab=tail}
T {as Nwide1} 1880 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 260 0 0 {name=Nwide7 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 2300 260 0 0 {name=l6056 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2340 230 0 1 {name=l6057 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 2340 260 0 1 {name=l6058 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 290 0 1 {name=l6059 sig_type=std_logic lab=tail}
T {as Nwide1} 2300 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 260 0 0 {name=Nwide8 model=nmos_lvt nfin=4 nf=8}
C {lab_pin.sym} 2720 260 0 0 {name=l6060 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2760 230 0 1 {name=l6061 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 2760 260 0 1 {name=l6062 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 290 0 1 {name=l6063 sig_type=std_logic lab=tail}
T {as Nwide1} 2720 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} -200 520 0 0 {name=Nwide_cascode1 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} -220 520 0 0 {name=l6064 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 490 0 1 {name=l6065 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 520 0 1 {name=l6066 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 550 0 1 {name=l6067 sig_type=std_logic lab=wide_mid}
T {slvt, twice the width of Nwide} -220 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 520 0 0 {name=Nwide_cascode2 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 200 520 0 0 {name=l6068 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 490 0 1 {name=l6069 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 520 0 1 {name=l6070 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 550 0 1 {name=l6071 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 200 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 520 0 0 {name=Nwide_cascode3 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 620 520 0 0 {name=l6072 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 490 0 1 {name=l6073 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 520 0 1 {name=l6074 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 550 0 1 {name=l6075 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 620 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 520 0 0 {name=Nwide_cascode4 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 1040 520 0 0 {name=l6076 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 490 0 1 {name=l6077 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 520 0 1 {name=l6078 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 550 0 1 {name=l6079 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 1040 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 520 0 0 {name=Nwide_cascode5 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 1460 520 0 0 {name=l6080 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 490 0 1 {name=l6081 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1500 520 0 1 {name=l6082 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 550 0 1 {name=l6083 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 1460 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 520 0 0 {name=Nwide_cascode6 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 1880 520 0 0 {name=l6084 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 490 0 1 {name=l6085 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 520 0 1 {name=l6086 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 550 0 1 {name=l6087 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 1880 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 520 0 0 {name=Nwide_cascode7 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 2300 520 0 0 {name=l6088 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2340 490 0 1 {name=l6089 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 520 0 1 {name=l6090 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 550 0 1 {name=l6091 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 2300 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 520 0 0 {name=Nwide_cascode8 model=nmos_slvt nfin=4 nf=16}
C {lab_pin.sym} 2720 520 0 0 {name=l6092 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2760 490 0 1 {name=l6093 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2760 520 0 1 {name=l6094 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 550 0 1 {name=l6095 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 2720 565 0 0 0.15 0.15 {}
C {devices/res.sym} 3160 520 0 0 {name=Rref value=100k}
C {lab_pin.sym} 3160 490 0 1 {name=l6096 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3160 550 0 1 {name=l6097 sig_type=std_logic lab=vss}
T {1.1 uA at 25 C} 3140 565 0 0 0.15 0.15 {}
T {current mirror} -300 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 780 0 0 {name=Nmirror1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 780 0 0 {name=l6098 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 750 0 1 {name=l6099 sig_type=std_logic lab=mirror_degen}
C {lab_pin.sym} -180 780 0 1 {name=l6100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 810 0 1 {name=l6101 sig_type=std_logic lab=mirror_mid}
T {four single fins: weak inversion at 1 uA} -220 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 780 0 0 {name=Nmirror2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 200 780 0 0 {name=l6102 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 750 0 1 {name=l6103 sig_type=std_logic lab=mirror_degen}
C {lab_pin.sym} 240 780 0 1 {name=l6104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 810 0 1 {name=l6105 sig_type=std_logic lab=mirror_mid}
T {as Nmirror1} 200 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 780 0 0 {name=Nmirror3 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 620 780 0 0 {name=l6106 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 750 0 1 {name=l6107 sig_type=std_logic lab=mirror_degen}
C {lab_pin.sym} 660 780 0 1 {name=l6108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 810 0 1 {name=l6109 sig_type=std_logic lab=mirror_mid}
T {as Nmirror1} 620 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 780 0 0 {name=Nmirror4 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1040 780 0 0 {name=l6110 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 750 0 1 {name=l6111 sig_type=std_logic lab=mirror_degen}
C {lab_pin.sym} 1080 780 0 1 {name=l6112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 810 0 1 {name=l6113 sig_type=std_logic lab=mirror_mid}
T {as Nmirror1} 1040 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1480 780 0 0 {name=Nmirror_cascode1 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1460 780 0 0 {name=l6114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1500 750 0 1 {name=l6115 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 1500 780 0 1 {name=l6116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 810 0 1 {name=l6117 sig_type=std_logic lab=pbias}
T {slvt, twice the width of Nmirror} 1460 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 780 0 0 {name=Nmirror_cascode2 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1880 780 0 0 {name=l6118 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 750 0 1 {name=l6119 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 1920 780 0 1 {name=l6120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 810 0 1 {name=l6121 sig_type=std_logic lab=pbias}
T {as Nmirror_cascode1} 1880 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 780 0 0 {name=Nmirror_cascode3 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2300 780 0 0 {name=l6122 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 750 0 1 {name=l6123 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 2340 780 0 1 {name=l6124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 810 0 1 {name=l6125 sig_type=std_logic lab=pbias}
T {as Nmirror_cascode1} 2300 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 780 0 0 {name=Nmirror_cascode4 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2720 780 0 0 {name=l6126 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2760 750 0 1 {name=l6127 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 2760 780 0 1 {name=l6128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 810 0 1 {name=l6129 sig_type=std_logic lab=pbias}
T {as Nmirror_cascode1} 2720 825 0 0 0.15 0.15 {}
C {devices/res.sym} 3160 780 0 0 {name=Rmirror value=70k}
C {lab_pin.sym} 3160 750 0 1 {name=l6130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3160 810 0 1 {name=l6131 sig_type=std_logic lab=mirror_degen}
T {70 mV at 1 uA: the offsets of Nmirror, Ncopy and the pump's feed move their currents a third as much} 3140 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} -200 1040 0 0 {name=Ncopy1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 1040 0 0 {name=l6132 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 1010 0 1 {name=l6133 sig_type=std_logic lab=copy_degen}
C {lab_pin.sym} -180 1040 0 1 {name=l6134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1070 0 1 {name=l6135 sig_type=std_logic lab=copy_mid}
T {equal to Nmirror} -220 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 1040 0 0 {name=Ncopy2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 200 1040 0 0 {name=l6136 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 1010 0 1 {name=l6137 sig_type=std_logic lab=copy_degen}
C {lab_pin.sym} 240 1040 0 1 {name=l6138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1070 0 1 {name=l6139 sig_type=std_logic lab=copy_mid}
T {as Ncopy1} 200 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 1040 0 0 {name=Ncopy3 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 620 1040 0 0 {name=l6140 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 1010 0 1 {name=l6141 sig_type=std_logic lab=copy_degen}
C {lab_pin.sym} 660 1040 0 1 {name=l6142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1070 0 1 {name=l6143 sig_type=std_logic lab=copy_mid}
T {as Ncopy1} 620 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 1040 0 0 {name=Ncopy4 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1040 1040 0 0 {name=l6144 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 1010 0 1 {name=l6145 sig_type=std_logic lab=copy_degen}
C {lab_pin.sym} 1080 1040 0 1 {name=l6146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1070 0 1 {name=l6147 sig_type=std_logic lab=copy_mid}
T {as Ncopy1} 1040 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1480 1040 0 0 {name=Ncopy_cascode1 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1460 1040 0 0 {name=l6148 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1500 1010 0 1 {name=l6149 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1500 1040 0 1 {name=l6150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1070 0 1 {name=l6151 sig_type=std_logic lab=nbias}
T {equal to Nmirror_cascode} 1460 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 1040 0 0 {name=Ncopy_cascode2 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1880 1040 0 0 {name=l6152 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 1010 0 1 {name=l6153 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1920 1040 0 1 {name=l6154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1070 0 1 {name=l6155 sig_type=std_logic lab=nbias}
T {as Ncopy_cascode1} 1880 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 1040 0 0 {name=Ncopy_cascode3 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2300 1040 0 0 {name=l6156 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 1010 0 1 {name=l6157 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 2340 1040 0 1 {name=l6158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1070 0 1 {name=l6159 sig_type=std_logic lab=nbias}
T {as Ncopy_cascode1} 2300 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 1040 0 0 {name=Ncopy_cascode4 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2720 1040 0 0 {name=l6160 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2760 1010 0 1 {name=l6161 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 2760 1040 0 1 {name=l6162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1070 0 1 {name=l6163 sig_type=std_logic lab=nbias}
T {as Ncopy_cascode1} 2720 1085 0 0 0.15 0.15 {}
C {devices/res.sym} 3160 1040 0 0 {name=Rcopy value=70k}
C {lab_pin.sym} 3160 1010 0 1 {name=l6164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3160 1070 0 1 {name=l6165 sig_type=std_logic lab=copy_degen}
T {equal to Rmirror} 3140 1085 0 0 0.15 0.15 {}
C {devices/wire.sym} 3580 1040 0 0 {name=Cw10}
C {lab_pin.sym} 3580 1020 0 1 {name=l6166 sig_type=std_logic lab=mirror_degen}
C {lab_pin.sym} 3580 1050 0 1 {name=l6167 sig_type=std_logic lab=vss}
C {devices/wire.sym} 3740 1040 0 0 {name=Cw11}
C {lab_pin.sym} 3740 1020 0 1 {name=l6168 sig_type=std_logic lab=copy_degen}
C {lab_pin.sym} 3740 1050 0 1 {name=l6169 sig_type=std_logic lab=vss}
T {start-up} -300 1310 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 1420 0 0 {name=Nsense model=nmos_lvt nfin=4 nf=4}
C {lab_pin.sym} -220 1420 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 1390 0 1 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} -180 1420 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1450 0 1 {name=l38 sig_type=std_logic lab=vss}
T {overrides Rstart once running} -220 1465 0 0 0.15 0.15 {}
C {devices/res.sym} 220 1420 0 0 {name=Rstart value=1Meg}
C {lab_pin.sym} 220 1390 0 1 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1450 0 1 {name=l40 sig_type=std_logic lab=kick}
T {under 1 uA of pull-up} 200 1465 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1420 0 0 {name=Nkick model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 620 1420 0 0 {name=l41 sig_type=std_logic lab=kick}
C {lab_pin.sym} 660 1390 0 1 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 1420 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1450 0 1 {name=l44 sig_type=std_logic lab=nbias}
T {opens both branches from zero current} 620 1465 0 0 0.15 0.15 {}
T {enable} -300 1570 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1680 0 0 {name=Ninvp model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 1680 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 1650 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1680 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1710 0 1 {name=l48 sig_type=std_logic lab=enb}
T {minimum inverter} -220 1725 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 1680 0 0 {name=Ninvn model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 200 1680 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 1650 0 1 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 1680 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1710 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum inverter} 200 1725 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1680 0 0 {name=Nclamp model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 620 1680 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 1650 0 1 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 1680 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1710 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds nbias at vss when disabled} 620 1725 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 1680 0 0 {name=Nrelease model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1040 1680 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 1650 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1680 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1710 0 1 {name=l60 sig_type=std_logic lab=pbias}
T {holds pbias at vdd when disabled} 1040 1725 0 0 0.15 0.15 {}
C {devices/wire.sym} -200 1940 0 0 {name=Cw1}
C {lab_pin.sym} -200 1920 0 1 {name=l61 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -200 1950 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 1940 0 0 {name=Cw2}
C {lab_pin.sym} -40 1920 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -40 1950 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 1940 0 0 {name=Cw3}
C {lab_pin.sym} 120 1920 0 1 {name=l65 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 120 1950 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 1940 0 0 {name=Cw4}
C {lab_pin.sym} 280 1920 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 1950 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 1940 0 0 {name=Cw5}
C {lab_pin.sym} 440 1920 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 1950 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 1940 0 0 {name=Cw6}
C {lab_pin.sym} 600 1920 0 1 {name=l71 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 600 1950 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/wire.sym} -200 2040 0 0 {name=Cw7}
C {lab_pin.sym} -200 2020 0 1 {name=l73 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} -200 2050 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 2040 0 0 {name=Cw8}
C {lab_pin.sym} -40 2020 0 1 {name=l75 sig_type=std_logic lab=kick}
C {lab_pin.sym} -40 2050 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 2040 0 0 {name=Cw9}
C {lab_pin.sym} 120 2020 0 1 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 2050 0 1 {name=l78 sig_type=std_logic lab=vss}
