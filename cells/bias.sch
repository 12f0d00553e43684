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
C {lab_pin.sym} -220 0 0 0 {name=l5000 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 -30 0 1 {name=l5001 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -180 0 0 1 {name=l5002 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l5003 sig_type=std_logic lab=vss}
T {four single fins: 1 uA unit in weak inversion} -220 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 0 0 0 {name=Nref2 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1880 0 0 0 {name=l5004 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 -30 0 1 {name=l5005 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1920 0 0 1 {name=l5006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 30 0 1 {name=l5007 sig_type=std_logic lab=vss}
T {as Nref1} 1880 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 0 0 0 {name=Nref3 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2300 0 0 0 {name=l5008 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2340 -30 0 1 {name=l5009 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2340 0 0 1 {name=l5010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 30 0 1 {name=l5011 sig_type=std_logic lab=vss}
T {as Nref1} 2300 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 0 0 0 {name=Nref4 model=nmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2720 0 0 0 {name=l5012 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2760 -30 0 1 {name=l5013 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2760 0 0 1 {name=l5014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 30 0 1 {name=l5015 sig_type=std_logic lab=vss}
T {as Nref1} 2720 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 0 0 0 {name=Nref_cascode1 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 200 0 0 0 {name=l5016 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 -30 0 1 {name=l5017 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 0 0 1 {name=l5018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l5019 sig_type=std_logic lab=ref_mid}
T {slvt, twice the width of Nref: holds the lower drain flat} 200 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3160 0 0 0 {name=Nref_cascode2 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3140 0 0 0 {name=l5020 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3180 -30 0 1 {name=l5021 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3180 0 0 1 {name=l5022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 30 0 1 {name=l5023 sig_type=std_logic lab=ref_mid}
T {as Nref_cascode1} 3140 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3580 0 0 0 {name=Nref_cascode3 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3560 0 0 0 {name=l5024 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3600 -30 0 1 {name=l5025 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3600 0 0 1 {name=l5026 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 30 0 1 {name=l5027 sig_type=std_logic lab=ref_mid}
T {as Nref_cascode1} 3560 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 0 0 0 {name=Nref_cascode4 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3980 0 0 0 {name=l5028 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4020 -30 0 1 {name=l5029 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4020 0 0 1 {name=l5030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 30 0 1 {name=l5031 sig_type=std_logic lab=ref_mid}
T {as Nref_cascode1} 3980 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 0 0 0 {name=Nwide1 model=nmos_lvt nfin=4 nf=2}
C {lab_pin.sym} 620 0 0 0 {name=l5032 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 -30 0 1 {name=l5033 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 660 0 0 1 {name=l5034 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l5035 sig_type=std_logic lab=tail}
T {four of 2 units, 8 in all: n VT ln 8 across Rref} 620 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4420 0 0 0 {name=Nwide2 model=nmos_lvt nfin=4 nf=2}
C {lab_pin.sym} 4400 0 0 0 {name=l5036 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4440 -30 0 1 {name=l5037 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 4440 0 0 1 {name=l5038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 30 0 1 {name=l5039 sig_type=std_logic lab=tail}
T {as Nwide1} 4400 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4840 0 0 0 {name=Nwide3 model=nmos_lvt nfin=4 nf=2}
C {lab_pin.sym} 4820 0 0 0 {name=l5040 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4860 -30 0 1 {name=l5041 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 4860 0 0 1 {name=l5042 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 30 0 1 {name=l5043 sig_type=std_logic lab=tail}
T {as Nwide1} 4820 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5260 0 0 0 {name=Nwide4 model=nmos_lvt nfin=4 nf=2}
C {lab_pin.sym} 5240 0 0 0 {name=l5044 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 5280 -30 0 1 {name=l5045 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 5280 0 0 1 {name=l5046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 30 0 1 {name=l5047 sig_type=std_logic lab=tail}
T {as Nwide1} 5240 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 0 0 0 {name=Nwide_cascode1 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 1040 0 0 0 {name=l5048 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 -30 0 1 {name=l5049 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 0 0 1 {name=l5050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 30 0 1 {name=l5051 sig_type=std_logic lab=wide_mid}
T {slvt, twice the width of Nwide} 1040 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5680 0 0 0 {name=Nwide_cascode2 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 5660 0 0 0 {name=l5052 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 5700 -30 0 1 {name=l5053 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 5700 0 0 1 {name=l5054 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5700 30 0 1 {name=l5055 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 5660 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6100 0 0 0 {name=Nwide_cascode3 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 6080 0 0 0 {name=l5056 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 6120 -30 0 1 {name=l5057 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6120 0 0 1 {name=l5058 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6120 30 0 1 {name=l5059 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 6080 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6520 0 0 0 {name=Nwide_cascode4 model=nmos_slvt nfin=4 nf=4}
C {lab_pin.sym} 6500 0 0 0 {name=l5060 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 6540 -30 0 1 {name=l5061 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6540 0 0 1 {name=l5062 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6540 30 0 1 {name=l5063 sig_type=std_logic lab=wide_mid}
T {as Nwide_cascode1} 6500 45 0 0 0.15 0.15 {}
C {devices/res.sym} 1480 0 0 0 {name=Rref value=58k}
C {lab_pin.sym} 1480 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 30 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1 uA at 25 C} 1460 45 0 0 0.15 0.15 {}
T {current mirror} -300 150 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 260 0 0 {name=Nmirror1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} -220 260 0 0 {name=l5064 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 230 0 1 {name=l5065 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 260 0 1 {name=l5066 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 290 0 1 {name=l5067 sig_type=std_logic lab=mirror_mid}
T {four single fins: weak inversion at 1 uA} -220 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 260 0 0 {name=Nmirror2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 1880 260 0 0 {name=l5068 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 230 0 1 {name=l5069 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 260 0 1 {name=l5070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 290 0 1 {name=l5071 sig_type=std_logic lab=mirror_mid}
T {as Nmirror1} 1880 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 260 0 0 {name=Nmirror3 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2300 260 0 0 {name=l5072 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 230 0 1 {name=l5073 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 260 0 1 {name=l5074 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 290 0 1 {name=l5075 sig_type=std_logic lab=mirror_mid}
T {as Nmirror1} 2300 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 260 0 0 {name=Nmirror4 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 2720 260 0 0 {name=l5076 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2760 230 0 1 {name=l5077 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 260 0 1 {name=l5078 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 290 0 1 {name=l5079 sig_type=std_logic lab=mirror_mid}
T {as Nmirror1} 2720 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 260 0 0 {name=Nmirror_cascode1 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 200 260 0 0 {name=l5080 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 230 0 1 {name=l5081 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 240 260 0 1 {name=l5082 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 290 0 1 {name=l5083 sig_type=std_logic lab=pbias}
T {slvt, twice the width of Nmirror} 200 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3160 260 0 0 {name=Nmirror_cascode2 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3140 260 0 0 {name=l5084 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3180 230 0 1 {name=l5085 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 3180 260 0 1 {name=l5086 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 290 0 1 {name=l5087 sig_type=std_logic lab=pbias}
T {as Nmirror_cascode1} 3140 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3580 260 0 0 {name=Nmirror_cascode3 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3560 260 0 0 {name=l5088 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3600 230 0 1 {name=l5089 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 3600 260 0 1 {name=l5090 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 290 0 1 {name=l5091 sig_type=std_logic lab=pbias}
T {as Nmirror_cascode1} 3560 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4000 260 0 0 {name=Nmirror_cascode4 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3980 260 0 0 {name=l5092 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4020 230 0 1 {name=l5093 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 4020 260 0 1 {name=l5094 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 290 0 1 {name=l5095 sig_type=std_logic lab=pbias}
T {as Nmirror_cascode1} 3980 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 260 0 0 {name=Ncopy1 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 620 260 0 0 {name=l5096 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 230 0 1 {name=l5097 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 260 0 1 {name=l5098 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 290 0 1 {name=l5099 sig_type=std_logic lab=copy_mid}
T {equal to Nmirror} 620 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4420 260 0 0 {name=Ncopy2 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 4400 260 0 0 {name=l5100 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4440 230 0 1 {name=l5101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 260 0 1 {name=l5102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 290 0 1 {name=l5103 sig_type=std_logic lab=copy_mid}
T {as Ncopy1} 4400 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4840 260 0 0 {name=Ncopy3 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 4820 260 0 0 {name=l5104 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4860 230 0 1 {name=l5105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 260 0 1 {name=l5106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 290 0 1 {name=l5107 sig_type=std_logic lab=copy_mid}
T {as Ncopy1} 4820 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5260 260 0 0 {name=Ncopy4 model=pmos_lvt nfin=1 nf=1}
C {lab_pin.sym} 5240 260 0 0 {name=l5108 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 5280 230 0 1 {name=l5109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 260 0 1 {name=l5110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 290 0 1 {name=l5111 sig_type=std_logic lab=copy_mid}
T {as Ncopy1} 5240 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 260 0 0 {name=Ncopy_cascode1 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1040 260 0 0 {name=l5112 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 230 0 1 {name=l5113 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1080 260 0 1 {name=l5114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 290 0 1 {name=l5115 sig_type=std_logic lab=nbias}
T {equal to Nmirror_cascode} 1040 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5680 260 0 0 {name=Ncopy_cascode2 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 5660 260 0 0 {name=l5116 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 5700 230 0 1 {name=l5117 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 5700 260 0 1 {name=l5118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 290 0 1 {name=l5119 sig_type=std_logic lab=nbias}
T {as Ncopy_cascode1} 5660 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6100 260 0 0 {name=Ncopy_cascode3 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6080 260 0 0 {name=l5120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6120 230 0 1 {name=l5121 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 6120 260 0 1 {name=l5122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 290 0 1 {name=l5123 sig_type=std_logic lab=nbias}
T {as Ncopy_cascode1} 6080 305 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6520 260 0 0 {name=Ncopy_cascode4 model=pmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6500 260 0 0 {name=l5124 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6540 230 0 1 {name=l5125 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 6540 260 0 1 {name=l5126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 290 0 1 {name=l5127 sig_type=std_logic lab=nbias}
T {as Ncopy_cascode1} 6500 305 0 0 0.15 0.15 {}
T {start-up} -300 410 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 520 0 0 {name=Nsense model=nmos_lvt nfin=4 nf=4}
C {lab_pin.sym} -220 520 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 490 0 1 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} -180 520 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 550 0 1 {name=l38 sig_type=std_logic lab=vss}
T {overrides Rstart once running} -220 565 0 0 0.15 0.15 {}
C {devices/res.sym} 220 520 0 0 {name=Rstart value=1Meg}
C {lab_pin.sym} 220 490 0 1 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 550 0 1 {name=l40 sig_type=std_logic lab=kick}
T {under 1 uA of pull-up} 200 565 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 520 0 0 {name=Nkick model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 620 520 0 0 {name=l41 sig_type=std_logic lab=kick}
C {lab_pin.sym} 660 490 0 1 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 520 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 550 0 1 {name=l44 sig_type=std_logic lab=nbias}
T {opens both branches from zero current} 620 565 0 0 0.15 0.15 {}
T {enable} -300 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 780 0 0 {name=Ninvp model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} -220 780 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 750 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 780 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 810 0 1 {name=l48 sig_type=std_logic lab=enb}
T {minimum inverter} -220 825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 780 0 0 {name=Ninvn model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 200 780 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 750 0 1 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 780 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 810 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum inverter} 200 825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 780 0 0 {name=Nclamp model=nmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 620 780 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 750 0 1 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 780 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 810 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds nbias at vss when disabled} 620 825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 780 0 0 {name=Nrelease model=pmos_lvt nfin=2 nf=1}
C {lab_pin.sym} 1040 780 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 750 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 780 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 810 0 1 {name=l60 sig_type=std_logic lab=pbias}
T {holds pbias at vdd when disabled} 1040 825 0 0 0.15 0.15 {}
C {devices/wire.sym} -200 1040 0 0 {name=Cw1}
C {lab_pin.sym} -200 1020 0 1 {name=l61 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -200 1050 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 1040 0 0 {name=Cw2}
C {lab_pin.sym} -40 1020 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -40 1050 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 1040 0 0 {name=Cw3}
C {lab_pin.sym} 120 1020 0 1 {name=l65 sig_type=std_logic lab=wide_mid}
C {lab_pin.sym} 120 1050 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 1040 0 0 {name=Cw4}
C {lab_pin.sym} 280 1020 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 1050 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/wire.sym} 440 1040 0 0 {name=Cw5}
C {lab_pin.sym} 440 1020 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 1050 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/wire.sym} 600 1040 0 0 {name=Cw6}
C {lab_pin.sym} 600 1020 0 1 {name=l71 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 600 1050 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/wire.sym} -200 1140 0 0 {name=Cw7}
C {lab_pin.sym} -200 1120 0 1 {name=l73 sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} -200 1150 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 1140 0 0 {name=Cw8}
C {lab_pin.sym} -40 1120 0 1 {name=l75 sig_type=std_logic lab=kick}
C {lab_pin.sym} -40 1150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 1140 0 0 {name=Cw9}
C {lab_pin.sym} 120 1120 0 1 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 1150 0 1 {name=l78 sig_type=std_logic lab=vss}
