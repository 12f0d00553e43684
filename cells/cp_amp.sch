v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy-branch buffer} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {opin.sym} -500 -280 0 0 {name=p2 lab=out}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=nbias}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=vss}
T {tail} -300 -110 0 0 0.2 0.2 {}
T {input stage} -300 1890 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 2000 0 0 {name=Nfeedback1 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} -220 2000 0 0 {name=l7000 sig_type=std_logic lab=out}
C {lab_pin.sym} -180 1970 0 1 {name=l7001 sig_type=std_logic lab=left}
C {lab_pin.sym} -180 2000 0 1 {name=l7002 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 2030 0 1 {name=l7003 sig_type=std_logic lab=common}
T {32 units of 2 fins, each its own offset; slvt in deep weak inversion: works down to 0.2 V} -220 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 2000 0 0 {name=Nfeedback2 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 200 2000 0 0 {name=l7004 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 1970 0 1 {name=l7005 sig_type=std_logic lab=left}
C {lab_pin.sym} 240 2000 0 1 {name=l7006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2030 0 1 {name=l7007 sig_type=std_logic lab=common}
T {as Nfeedback1} 200 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 2000 0 0 {name=Nfeedback3 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 620 2000 0 0 {name=l7008 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 1970 0 1 {name=l7009 sig_type=std_logic lab=left}
C {lab_pin.sym} 660 2000 0 1 {name=l7010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2030 0 1 {name=l7011 sig_type=std_logic lab=common}
T {as Nfeedback1} 620 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 2000 0 0 {name=Nfeedback4 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1040 2000 0 0 {name=l7012 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 1970 0 1 {name=l7013 sig_type=std_logic lab=left}
C {lab_pin.sym} 1080 2000 0 1 {name=l7014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 2030 0 1 {name=l7015 sig_type=std_logic lab=common}
T {as Nfeedback1} 1040 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 2000 0 0 {name=Nfeedback5 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1460 2000 0 0 {name=l7016 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 1970 0 1 {name=l7017 sig_type=std_logic lab=left}
C {lab_pin.sym} 1500 2000 0 1 {name=l7018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 2030 0 1 {name=l7019 sig_type=std_logic lab=common}
T {as Nfeedback1} 1460 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 2000 0 0 {name=Nfeedback6 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1880 2000 0 0 {name=l7020 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 1970 0 1 {name=l7021 sig_type=std_logic lab=left}
C {lab_pin.sym} 1920 2000 0 1 {name=l7022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2030 0 1 {name=l7023 sig_type=std_logic lab=common}
T {as Nfeedback1} 1880 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 2000 0 0 {name=Nfeedback7 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2300 2000 0 0 {name=l7024 sig_type=std_logic lab=out}
C {lab_pin.sym} 2340 1970 0 1 {name=l7025 sig_type=std_logic lab=left}
C {lab_pin.sym} 2340 2000 0 1 {name=l7026 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 2030 0 1 {name=l7027 sig_type=std_logic lab=common}
T {as Nfeedback1} 2300 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 2000 0 0 {name=Nfeedback8 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2720 2000 0 0 {name=l7028 sig_type=std_logic lab=out}
C {lab_pin.sym} 2760 1970 0 1 {name=l7029 sig_type=std_logic lab=left}
C {lab_pin.sym} 2760 2000 0 1 {name=l7030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 2030 0 1 {name=l7031 sig_type=std_logic lab=common}
T {as Nfeedback1} 2720 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3160 2000 0 0 {name=Nfeedback9 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3140 2000 0 0 {name=l7032 sig_type=std_logic lab=out}
C {lab_pin.sym} 3180 1970 0 1 {name=l7033 sig_type=std_logic lab=left}
C {lab_pin.sym} 3180 2000 0 1 {name=l7034 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 2030 0 1 {name=l7035 sig_type=std_logic lab=common}
T {as Nfeedback1} 3140 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3580 2000 0 0 {name=Nfeedback10 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3560 2000 0 0 {name=l7036 sig_type=std_logic lab=out}
C {lab_pin.sym} 3600 1970 0 1 {name=l7037 sig_type=std_logic lab=left}
C {lab_pin.sym} 3600 2000 0 1 {name=l7038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 2030 0 1 {name=l7039 sig_type=std_logic lab=common}
T {as Nfeedback1} 3560 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 2000 0 0 {name=Nfeedback11 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3980 2000 0 0 {name=l7040 sig_type=std_logic lab=out}
C {lab_pin.sym} 4020 1970 0 1 {name=l7041 sig_type=std_logic lab=left}
C {lab_pin.sym} 4020 2000 0 1 {name=l7042 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 2030 0 1 {name=l7043 sig_type=std_logic lab=common}
T {as Nfeedback1} 3980 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4420 2000 0 0 {name=Nfeedback12 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 4400 2000 0 0 {name=l7044 sig_type=std_logic lab=out}
C {lab_pin.sym} 4440 1970 0 1 {name=l7045 sig_type=std_logic lab=left}
C {lab_pin.sym} 4440 2000 0 1 {name=l7046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 2030 0 1 {name=l7047 sig_type=std_logic lab=common}
T {as Nfeedback1} 4400 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4840 2000 0 0 {name=Nfeedback13 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 4820 2000 0 0 {name=l7048 sig_type=std_logic lab=out}
C {lab_pin.sym} 4860 1970 0 1 {name=l7049 sig_type=std_logic lab=left}
C {lab_pin.sym} 4860 2000 0 1 {name=l7050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 2030 0 1 {name=l7051 sig_type=std_logic lab=common}
T {as Nfeedback1} 4820 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5260 2000 0 0 {name=Nfeedback14 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 5240 2000 0 0 {name=l7052 sig_type=std_logic lab=out}
C {lab_pin.sym} 5280 1970 0 1 {name=l7053 sig_type=std_logic lab=left}
C {lab_pin.sym} 5280 2000 0 1 {name=l7054 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 2030 0 1 {name=l7055 sig_type=std_logic lab=common}
T {as Nfeedback1} 5240 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5680 2000 0 0 {name=Nfeedback15 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 5660 2000 0 0 {name=l7056 sig_type=std_logic lab=out}
C {lab_pin.sym} 5700 1970 0 1 {name=l7057 sig_type=std_logic lab=left}
C {lab_pin.sym} 5700 2000 0 1 {name=l7058 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5700 2030 0 1 {name=l7059 sig_type=std_logic lab=common}
T {as Nfeedback1} 5660 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6100 2000 0 0 {name=Nfeedback16 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6080 2000 0 0 {name=l7060 sig_type=std_logic lab=out}
C {lab_pin.sym} 6120 1970 0 1 {name=l7061 sig_type=std_logic lab=left}
C {lab_pin.sym} 6120 2000 0 1 {name=l7062 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6120 2030 0 1 {name=l7063 sig_type=std_logic lab=common}
T {as Nfeedback1} 6080 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6520 2000 0 0 {name=Nfeedback17 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6500 2000 0 0 {name=l7064 sig_type=std_logic lab=out}
C {lab_pin.sym} 6540 1970 0 1 {name=l7065 sig_type=std_logic lab=left}
C {lab_pin.sym} 6540 2000 0 1 {name=l7066 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6540 2030 0 1 {name=l7067 sig_type=std_logic lab=common}
T {as Nfeedback1} 6500 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6940 2000 0 0 {name=Nfeedback18 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6920 2000 0 0 {name=l7068 sig_type=std_logic lab=out}
C {lab_pin.sym} 6960 1970 0 1 {name=l7069 sig_type=std_logic lab=left}
C {lab_pin.sym} 6960 2000 0 1 {name=l7070 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6960 2030 0 1 {name=l7071 sig_type=std_logic lab=common}
T {as Nfeedback1} 6920 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 7360 2000 0 0 {name=Nfeedback19 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 7340 2000 0 0 {name=l7072 sig_type=std_logic lab=out}
C {lab_pin.sym} 7380 1970 0 1 {name=l7073 sig_type=std_logic lab=left}
C {lab_pin.sym} 7380 2000 0 1 {name=l7074 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7380 2030 0 1 {name=l7075 sig_type=std_logic lab=common}
T {as Nfeedback1} 7340 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 7780 2000 0 0 {name=Nfeedback20 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 7760 2000 0 0 {name=l7076 sig_type=std_logic lab=out}
C {lab_pin.sym} 7800 1970 0 1 {name=l7077 sig_type=std_logic lab=left}
C {lab_pin.sym} 7800 2000 0 1 {name=l7078 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7800 2030 0 1 {name=l7079 sig_type=std_logic lab=common}
T {as Nfeedback1} 7760 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 8200 2000 0 0 {name=Nfeedback21 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 8180 2000 0 0 {name=l7080 sig_type=std_logic lab=out}
C {lab_pin.sym} 8220 1970 0 1 {name=l7081 sig_type=std_logic lab=left}
C {lab_pin.sym} 8220 2000 0 1 {name=l7082 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8220 2030 0 1 {name=l7083 sig_type=std_logic lab=common}
T {as Nfeedback1} 8180 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 8620 2000 0 0 {name=Nfeedback22 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 8600 2000 0 0 {name=l7084 sig_type=std_logic lab=out}
C {lab_pin.sym} 8640 1970 0 1 {name=l7085 sig_type=std_logic lab=left}
C {lab_pin.sym} 8640 2000 0 1 {name=l7086 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8640 2030 0 1 {name=l7087 sig_type=std_logic lab=common}
T {as Nfeedback1} 8600 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 9040 2000 0 0 {name=Nfeedback23 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 9020 2000 0 0 {name=l7088 sig_type=std_logic lab=out}
C {lab_pin.sym} 9060 1970 0 1 {name=l7089 sig_type=std_logic lab=left}
C {lab_pin.sym} 9060 2000 0 1 {name=l7090 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9060 2030 0 1 {name=l7091 sig_type=std_logic lab=common}
T {as Nfeedback1} 9020 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 9460 2000 0 0 {name=Nfeedback24 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 9440 2000 0 0 {name=l7092 sig_type=std_logic lab=out}
C {lab_pin.sym} 9480 1970 0 1 {name=l7093 sig_type=std_logic lab=left}
C {lab_pin.sym} 9480 2000 0 1 {name=l7094 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9480 2030 0 1 {name=l7095 sig_type=std_logic lab=common}
T {as Nfeedback1} 9440 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 9880 2000 0 0 {name=Nfeedback25 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 9860 2000 0 0 {name=l7096 sig_type=std_logic lab=out}
C {lab_pin.sym} 9900 1970 0 1 {name=l7097 sig_type=std_logic lab=left}
C {lab_pin.sym} 9900 2000 0 1 {name=l7098 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9900 2030 0 1 {name=l7099 sig_type=std_logic lab=common}
T {as Nfeedback1} 9860 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 10300 2000 0 0 {name=Nfeedback26 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 10280 2000 0 0 {name=l7100 sig_type=std_logic lab=out}
C {lab_pin.sym} 10320 1970 0 1 {name=l7101 sig_type=std_logic lab=left}
C {lab_pin.sym} 10320 2000 0 1 {name=l7102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10320 2030 0 1 {name=l7103 sig_type=std_logic lab=common}
T {as Nfeedback1} 10280 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 10720 2000 0 0 {name=Nfeedback27 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 10700 2000 0 0 {name=l7104 sig_type=std_logic lab=out}
C {lab_pin.sym} 10740 1970 0 1 {name=l7105 sig_type=std_logic lab=left}
C {lab_pin.sym} 10740 2000 0 1 {name=l7106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10740 2030 0 1 {name=l7107 sig_type=std_logic lab=common}
T {as Nfeedback1} 10700 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 11140 2000 0 0 {name=Nfeedback28 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 11120 2000 0 0 {name=l7108 sig_type=std_logic lab=out}
C {lab_pin.sym} 11160 1970 0 1 {name=l7109 sig_type=std_logic lab=left}
C {lab_pin.sym} 11160 2000 0 1 {name=l7110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11160 2030 0 1 {name=l7111 sig_type=std_logic lab=common}
T {as Nfeedback1} 11120 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 11560 2000 0 0 {name=Nfeedback29 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 11540 2000 0 0 {name=l7112 sig_type=std_logic lab=out}
C {lab_pin.sym} 11580 1970 0 1 {name=l7113 sig_type=std_logic lab=left}
C {lab_pin.sym} 11580 2000 0 1 {name=l7114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11580 2030 0 1 {name=l7115 sig_type=std_logic lab=common}
T {as Nfeedback1} 11540 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 11980 2000 0 0 {name=Nfeedback30 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 11960 2000 0 0 {name=l7116 sig_type=std_logic lab=out}
C {lab_pin.sym} 12000 1970 0 1 {name=l7117 sig_type=std_logic lab=left}
C {lab_pin.sym} 12000 2000 0 1 {name=l7118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12000 2030 0 1 {name=l7119 sig_type=std_logic lab=common}
T {as Nfeedback1} 11960 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 12400 2000 0 0 {name=Nfeedback31 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 12380 2000 0 0 {name=l7120 sig_type=std_logic lab=out}
C {lab_pin.sym} 12420 1970 0 1 {name=l7121 sig_type=std_logic lab=left}
C {lab_pin.sym} 12420 2000 0 1 {name=l7122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12420 2030 0 1 {name=l7123 sig_type=std_logic lab=common}
T {as Nfeedback1} 12380 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 12820 2000 0 0 {name=Nfeedback32 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 12800 2000 0 0 {name=l7124 sig_type=std_logic lab=out}
C {lab_pin.sym} 12840 1970 0 1 {name=l7125 sig_type=std_logic lab=left}
C {lab_pin.sym} 12840 2000 0 1 {name=l7126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12840 2030 0 1 {name=l7127 sig_type=std_logic lab=common}
T {as Nfeedback1} 12800 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} -200 2260 0 0 {name=Ninput1 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} -220 2260 0 0 {name=l7128 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 2230 0 1 {name=l7129 sig_type=std_logic lab=drive}
C {lab_pin.sym} -180 2260 0 1 {name=l7130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 2290 0 1 {name=l7131 sig_type=std_logic lab=common}
T {equal to Nfeedback} -220 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 2260 0 0 {name=Ninput2 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 200 2260 0 0 {name=l7132 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 2230 0 1 {name=l7133 sig_type=std_logic lab=drive}
C {lab_pin.sym} 240 2260 0 1 {name=l7134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2290 0 1 {name=l7135 sig_type=std_logic lab=common}
T {as Ninput1} 200 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 2260 0 0 {name=Ninput3 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 620 2260 0 0 {name=l7136 sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 2230 0 1 {name=l7137 sig_type=std_logic lab=drive}
C {lab_pin.sym} 660 2260 0 1 {name=l7138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2290 0 1 {name=l7139 sig_type=std_logic lab=common}
T {as Ninput1} 620 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1060 2260 0 0 {name=Ninput4 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1040 2260 0 0 {name=l7140 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1080 2230 0 1 {name=l7141 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1080 2260 0 1 {name=l7142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 2290 0 1 {name=l7143 sig_type=std_logic lab=common}
T {as Ninput1} 1040 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 2260 0 0 {name=Ninput5 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1460 2260 0 0 {name=l7144 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 2230 0 1 {name=l7145 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1500 2260 0 1 {name=l7146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 2290 0 1 {name=l7147 sig_type=std_logic lab=common}
T {as Ninput1} 1460 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 2260 0 0 {name=Ninput6 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 1880 2260 0 0 {name=l7148 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1920 2230 0 1 {name=l7149 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1920 2260 0 1 {name=l7150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2290 0 1 {name=l7151 sig_type=std_logic lab=common}
T {as Ninput1} 1880 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 2260 0 0 {name=Ninput7 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2300 2260 0 0 {name=l7152 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2340 2230 0 1 {name=l7153 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2340 2260 0 1 {name=l7154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 2290 0 1 {name=l7155 sig_type=std_logic lab=common}
T {as Ninput1} 2300 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 2260 0 0 {name=Ninput8 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 2720 2260 0 0 {name=l7156 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2760 2230 0 1 {name=l7157 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2760 2260 0 1 {name=l7158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 2290 0 1 {name=l7159 sig_type=std_logic lab=common}
T {as Ninput1} 2720 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3160 2260 0 0 {name=Ninput9 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3140 2260 0 0 {name=l7160 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3180 2230 0 1 {name=l7161 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3180 2260 0 1 {name=l7162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 2290 0 1 {name=l7163 sig_type=std_logic lab=common}
T {as Ninput1} 3140 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3580 2260 0 0 {name=Ninput10 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3560 2260 0 0 {name=l7164 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3600 2230 0 1 {name=l7165 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3600 2260 0 1 {name=l7166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 2290 0 1 {name=l7167 sig_type=std_logic lab=common}
T {as Ninput1} 3560 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 2260 0 0 {name=Ninput11 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 3980 2260 0 0 {name=l7168 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4020 2230 0 1 {name=l7169 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4020 2260 0 1 {name=l7170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 2290 0 1 {name=l7171 sig_type=std_logic lab=common}
T {as Ninput1} 3980 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4420 2260 0 0 {name=Ninput12 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 4400 2260 0 0 {name=l7172 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4440 2230 0 1 {name=l7173 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4440 2260 0 1 {name=l7174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 2290 0 1 {name=l7175 sig_type=std_logic lab=common}
T {as Ninput1} 4400 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4840 2260 0 0 {name=Ninput13 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 4820 2260 0 0 {name=l7176 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4860 2230 0 1 {name=l7177 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4860 2260 0 1 {name=l7178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 2290 0 1 {name=l7179 sig_type=std_logic lab=common}
T {as Ninput1} 4820 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5260 2260 0 0 {name=Ninput14 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 5240 2260 0 0 {name=l7180 sig_type=std_logic lab=inp}
C {lab_pin.sym} 5280 2230 0 1 {name=l7181 sig_type=std_logic lab=drive}
C {lab_pin.sym} 5280 2260 0 1 {name=l7182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 2290 0 1 {name=l7183 sig_type=std_logic lab=common}
T {as Ninput1} 5240 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5680 2260 0 0 {name=Ninput15 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 5660 2260 0 0 {name=l7184 sig_type=std_logic lab=inp}
C {lab_pin.sym} 5700 2230 0 1 {name=l7185 sig_type=std_logic lab=drive}
C {lab_pin.sym} 5700 2260 0 1 {name=l7186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5700 2290 0 1 {name=l7187 sig_type=std_logic lab=common}
T {as Ninput1} 5660 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6100 2260 0 0 {name=Ninput16 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6080 2260 0 0 {name=l7188 sig_type=std_logic lab=inp}
C {lab_pin.sym} 6120 2230 0 1 {name=l7189 sig_type=std_logic lab=drive}
C {lab_pin.sym} 6120 2260 0 1 {name=l7190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6120 2290 0 1 {name=l7191 sig_type=std_logic lab=common}
T {as Ninput1} 6080 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6520 2260 0 0 {name=Ninput17 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6500 2260 0 0 {name=l7192 sig_type=std_logic lab=inp}
C {lab_pin.sym} 6540 2230 0 1 {name=l7193 sig_type=std_logic lab=drive}
C {lab_pin.sym} 6540 2260 0 1 {name=l7194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6540 2290 0 1 {name=l7195 sig_type=std_logic lab=common}
T {as Ninput1} 6500 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6940 2260 0 0 {name=Ninput18 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 6920 2260 0 0 {name=l7196 sig_type=std_logic lab=inp}
C {lab_pin.sym} 6960 2230 0 1 {name=l7197 sig_type=std_logic lab=drive}
C {lab_pin.sym} 6960 2260 0 1 {name=l7198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6960 2290 0 1 {name=l7199 sig_type=std_logic lab=common}
T {as Ninput1} 6920 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 7360 2260 0 0 {name=Ninput19 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 7340 2260 0 0 {name=l7200 sig_type=std_logic lab=inp}
C {lab_pin.sym} 7380 2230 0 1 {name=l7201 sig_type=std_logic lab=drive}
C {lab_pin.sym} 7380 2260 0 1 {name=l7202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7380 2290 0 1 {name=l7203 sig_type=std_logic lab=common}
T {as Ninput1} 7340 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 7780 2260 0 0 {name=Ninput20 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 7760 2260 0 0 {name=l7204 sig_type=std_logic lab=inp}
C {lab_pin.sym} 7800 2230 0 1 {name=l7205 sig_type=std_logic lab=drive}
C {lab_pin.sym} 7800 2260 0 1 {name=l7206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7800 2290 0 1 {name=l7207 sig_type=std_logic lab=common}
T {as Ninput1} 7760 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 8200 2260 0 0 {name=Ninput21 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 8180 2260 0 0 {name=l7208 sig_type=std_logic lab=inp}
C {lab_pin.sym} 8220 2230 0 1 {name=l7209 sig_type=std_logic lab=drive}
C {lab_pin.sym} 8220 2260 0 1 {name=l7210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8220 2290 0 1 {name=l7211 sig_type=std_logic lab=common}
T {as Ninput1} 8180 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 8620 2260 0 0 {name=Ninput22 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 8600 2260 0 0 {name=l7212 sig_type=std_logic lab=inp}
C {lab_pin.sym} 8640 2230 0 1 {name=l7213 sig_type=std_logic lab=drive}
C {lab_pin.sym} 8640 2260 0 1 {name=l7214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8640 2290 0 1 {name=l7215 sig_type=std_logic lab=common}
T {as Ninput1} 8600 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 9040 2260 0 0 {name=Ninput23 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 9020 2260 0 0 {name=l7216 sig_type=std_logic lab=inp}
C {lab_pin.sym} 9060 2230 0 1 {name=l7217 sig_type=std_logic lab=drive}
C {lab_pin.sym} 9060 2260 0 1 {name=l7218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9060 2290 0 1 {name=l7219 sig_type=std_logic lab=common}
T {as Ninput1} 9020 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 9460 2260 0 0 {name=Ninput24 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 9440 2260 0 0 {name=l7220 sig_type=std_logic lab=inp}
C {lab_pin.sym} 9480 2230 0 1 {name=l7221 sig_type=std_logic lab=drive}
C {lab_pin.sym} 9480 2260 0 1 {name=l7222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9480 2290 0 1 {name=l7223 sig_type=std_logic lab=common}
T {as Ninput1} 9440 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 9880 2260 0 0 {name=Ninput25 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 9860 2260 0 0 {name=l7224 sig_type=std_logic lab=inp}
C {lab_pin.sym} 9900 2230 0 1 {name=l7225 sig_type=std_logic lab=drive}
C {lab_pin.sym} 9900 2260 0 1 {name=l7226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9900 2290 0 1 {name=l7227 sig_type=std_logic lab=common}
T {as Ninput1} 9860 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 10300 2260 0 0 {name=Ninput26 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 10280 2260 0 0 {name=l7228 sig_type=std_logic lab=inp}
C {lab_pin.sym} 10320 2230 0 1 {name=l7229 sig_type=std_logic lab=drive}
C {lab_pin.sym} 10320 2260 0 1 {name=l7230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10320 2290 0 1 {name=l7231 sig_type=std_logic lab=common}
T {as Ninput1} 10280 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 10720 2260 0 0 {name=Ninput27 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 10700 2260 0 0 {name=l7232 sig_type=std_logic lab=inp}
C {lab_pin.sym} 10740 2230 0 1 {name=l7233 sig_type=std_logic lab=drive}
C {lab_pin.sym} 10740 2260 0 1 {name=l7234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10740 2290 0 1 {name=l7235 sig_type=std_logic lab=common}
T {as Ninput1} 10700 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 11140 2260 0 0 {name=Ninput28 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 11120 2260 0 0 {name=l7236 sig_type=std_logic lab=inp}
C {lab_pin.sym} 11160 2230 0 1 {name=l7237 sig_type=std_logic lab=drive}
C {lab_pin.sym} 11160 2260 0 1 {name=l7238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11160 2290 0 1 {name=l7239 sig_type=std_logic lab=common}
T {as Ninput1} 11120 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 11560 2260 0 0 {name=Ninput29 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 11540 2260 0 0 {name=l7240 sig_type=std_logic lab=inp}
C {lab_pin.sym} 11580 2230 0 1 {name=l7241 sig_type=std_logic lab=drive}
C {lab_pin.sym} 11580 2260 0 1 {name=l7242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11580 2290 0 1 {name=l7243 sig_type=std_logic lab=common}
T {as Ninput1} 11540 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 11980 2260 0 0 {name=Ninput30 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 11960 2260 0 0 {name=l7244 sig_type=std_logic lab=inp}
C {lab_pin.sym} 12000 2230 0 1 {name=l7245 sig_type=std_logic lab=drive}
C {lab_pin.sym} 12000 2260 0 1 {name=l7246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12000 2290 0 1 {name=l7247 sig_type=std_logic lab=common}
T {as Ninput1} 11960 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 12400 2260 0 0 {name=Ninput31 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 12380 2260 0 0 {name=l7248 sig_type=std_logic lab=inp}
C {lab_pin.sym} 12420 2230 0 1 {name=l7249 sig_type=std_logic lab=drive}
C {lab_pin.sym} 12420 2260 0 1 {name=l7250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12420 2290 0 1 {name=l7251 sig_type=std_logic lab=common}
T {as Ninput1} 12380 2305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 12820 2260 0 0 {name=Ninput32 model=nmos_slvt nfin=2 nf=1}
C {lab_pin.sym} 12800 2260 0 0 {name=l7252 sig_type=std_logic lab=inp}
C {lab_pin.sym} 12840 2230 0 1 {name=l7253 sig_type=std_logic lab=drive}
C {lab_pin.sym} 12840 2260 0 1 {name=l7254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12840 2290 0 1 {name=l7255 sig_type=std_logic lab=common}
T {as Ninput1} 12800 2305 0 0 0.15 0.15 {}
C {devices/pfet.sym} -200 2520 0 0 {name=Nmirror1 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} -220 2520 0 0 {name=l7256 sig_type=std_logic lab=left}
C {lab_pin.sym} -180 2490 0 1 {name=l7257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2520 0 1 {name=l7258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2550 0 1 {name=l7259 sig_type=std_logic lab=left}
T {20 single fins, each its own offset; slvt at the density of Npull: pair headroom at the top} -220 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 2520 0 0 {name=Nmirror2 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 200 2520 0 0 {name=l7260 sig_type=std_logic lab=left}
C {lab_pin.sym} 240 2490 0 1 {name=l7261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2520 0 1 {name=l7262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2550 0 1 {name=l7263 sig_type=std_logic lab=left}
T {as Nmirror1} 200 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 2520 0 0 {name=Nmirror3 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 620 2520 0 0 {name=l7264 sig_type=std_logic lab=left}
C {lab_pin.sym} 660 2490 0 1 {name=l7265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2520 0 1 {name=l7266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2550 0 1 {name=l7267 sig_type=std_logic lab=left}
T {as Nmirror1} 620 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 2520 0 0 {name=Nmirror4 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1040 2520 0 0 {name=l7268 sig_type=std_logic lab=left}
C {lab_pin.sym} 1080 2490 0 1 {name=l7269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2520 0 1 {name=l7270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2550 0 1 {name=l7271 sig_type=std_logic lab=left}
T {as Nmirror1} 1040 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1480 2520 0 0 {name=Nmirror5 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1460 2520 0 0 {name=l7272 sig_type=std_logic lab=left}
C {lab_pin.sym} 1500 2490 0 1 {name=l7273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2520 0 1 {name=l7274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2550 0 1 {name=l7275 sig_type=std_logic lab=left}
T {as Nmirror1} 1460 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 2520 0 0 {name=Nmirror6 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1880 2520 0 0 {name=l7276 sig_type=std_logic lab=left}
C {lab_pin.sym} 1920 2490 0 1 {name=l7277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 2520 0 1 {name=l7278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 2550 0 1 {name=l7279 sig_type=std_logic lab=left}
T {as Nmirror1} 1880 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 2520 0 0 {name=Nmirror7 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 2300 2520 0 0 {name=l7280 sig_type=std_logic lab=left}
C {lab_pin.sym} 2340 2490 0 1 {name=l7281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 2520 0 1 {name=l7282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 2550 0 1 {name=l7283 sig_type=std_logic lab=left}
T {as Nmirror1} 2300 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 2520 0 0 {name=Nmirror8 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 2720 2520 0 0 {name=l7284 sig_type=std_logic lab=left}
C {lab_pin.sym} 2760 2490 0 1 {name=l7285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 2520 0 1 {name=l7286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 2550 0 1 {name=l7287 sig_type=std_logic lab=left}
T {as Nmirror1} 2720 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3160 2520 0 0 {name=Nmirror9 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 3140 2520 0 0 {name=l7288 sig_type=std_logic lab=left}
C {lab_pin.sym} 3180 2490 0 1 {name=l7289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 2520 0 1 {name=l7290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 2550 0 1 {name=l7291 sig_type=std_logic lab=left}
T {as Nmirror1} 3140 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3580 2520 0 0 {name=Nmirror10 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 3560 2520 0 0 {name=l7292 sig_type=std_logic lab=left}
C {lab_pin.sym} 3600 2490 0 1 {name=l7293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 2520 0 1 {name=l7294 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 2550 0 1 {name=l7295 sig_type=std_logic lab=left}
T {as Nmirror1} 3560 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4000 2520 0 0 {name=Nmirror11 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 3980 2520 0 0 {name=l7296 sig_type=std_logic lab=left}
C {lab_pin.sym} 4020 2490 0 1 {name=l7297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 2520 0 1 {name=l7298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 2550 0 1 {name=l7299 sig_type=std_logic lab=left}
T {as Nmirror1} 3980 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4420 2520 0 0 {name=Nmirror12 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 4400 2520 0 0 {name=l7300 sig_type=std_logic lab=left}
C {lab_pin.sym} 4440 2490 0 1 {name=l7301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 2520 0 1 {name=l7302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 2550 0 1 {name=l7303 sig_type=std_logic lab=left}
T {as Nmirror1} 4400 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4840 2520 0 0 {name=Nmirror13 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 4820 2520 0 0 {name=l7304 sig_type=std_logic lab=left}
C {lab_pin.sym} 4860 2490 0 1 {name=l7305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 2520 0 1 {name=l7306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 2550 0 1 {name=l7307 sig_type=std_logic lab=left}
T {as Nmirror1} 4820 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5260 2520 0 0 {name=Nmirror14 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 5240 2520 0 0 {name=l7308 sig_type=std_logic lab=left}
C {lab_pin.sym} 5280 2490 0 1 {name=l7309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 2520 0 1 {name=l7310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 2550 0 1 {name=l7311 sig_type=std_logic lab=left}
T {as Nmirror1} 5240 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5680 2520 0 0 {name=Nmirror15 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 5660 2520 0 0 {name=l7312 sig_type=std_logic lab=left}
C {lab_pin.sym} 5700 2490 0 1 {name=l7313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 2520 0 1 {name=l7314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 2550 0 1 {name=l7315 sig_type=std_logic lab=left}
T {as Nmirror1} 5660 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6100 2520 0 0 {name=Nmirror16 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 6080 2520 0 0 {name=l7316 sig_type=std_logic lab=left}
C {lab_pin.sym} 6120 2490 0 1 {name=l7317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 2520 0 1 {name=l7318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 2550 0 1 {name=l7319 sig_type=std_logic lab=left}
T {as Nmirror1} 6080 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6520 2520 0 0 {name=Nmirror17 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 6500 2520 0 0 {name=l7320 sig_type=std_logic lab=left}
C {lab_pin.sym} 6540 2490 0 1 {name=l7321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 2520 0 1 {name=l7322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 2550 0 1 {name=l7323 sig_type=std_logic lab=left}
T {as Nmirror1} 6500 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6940 2520 0 0 {name=Nmirror18 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 6920 2520 0 0 {name=l7324 sig_type=std_logic lab=left}
C {lab_pin.sym} 6960 2490 0 1 {name=l7325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6960 2520 0 1 {name=l7326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6960 2550 0 1 {name=l7327 sig_type=std_logic lab=left}
T {as Nmirror1} 6920 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 7360 2520 0 0 {name=Nmirror19 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 7340 2520 0 0 {name=l7328 sig_type=std_logic lab=left}
C {lab_pin.sym} 7380 2490 0 1 {name=l7329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7380 2520 0 1 {name=l7330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7380 2550 0 1 {name=l7331 sig_type=std_logic lab=left}
T {as Nmirror1} 7340 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} 7780 2520 0 0 {name=Nmirror20 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 7760 2520 0 0 {name=l7332 sig_type=std_logic lab=left}
C {lab_pin.sym} 7800 2490 0 1 {name=l7333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7800 2520 0 1 {name=l7334 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7800 2550 0 1 {name=l7335 sig_type=std_logic lab=left}
T {as Nmirror1} 7760 2565 0 0 0.15 0.15 {}
C {devices/pfet.sym} -200 2780 0 0 {name=Nload1 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} -220 2780 0 0 {name=l7336 sig_type=std_logic lab=left}
C {lab_pin.sym} -180 2750 0 1 {name=l7337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2780 0 1 {name=l7338 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 2810 0 1 {name=l7339 sig_type=std_logic lab=drive}
T {equal to Nmirror} -220 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 2780 0 0 {name=Nload2 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 200 2780 0 0 {name=l7340 sig_type=std_logic lab=left}
C {lab_pin.sym} 240 2750 0 1 {name=l7341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2780 0 1 {name=l7342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2810 0 1 {name=l7343 sig_type=std_logic lab=drive}
T {as Nload1} 200 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 2780 0 0 {name=Nload3 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 620 2780 0 0 {name=l7344 sig_type=std_logic lab=left}
C {lab_pin.sym} 660 2750 0 1 {name=l7345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2780 0 1 {name=l7346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2810 0 1 {name=l7347 sig_type=std_logic lab=drive}
T {as Nload1} 620 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 2780 0 0 {name=Nload4 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1040 2780 0 0 {name=l7348 sig_type=std_logic lab=left}
C {lab_pin.sym} 1080 2750 0 1 {name=l7349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2780 0 1 {name=l7350 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2810 0 1 {name=l7351 sig_type=std_logic lab=drive}
T {as Nload1} 1040 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1480 2780 0 0 {name=Nload5 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1460 2780 0 0 {name=l7352 sig_type=std_logic lab=left}
C {lab_pin.sym} 1500 2750 0 1 {name=l7353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2780 0 1 {name=l7354 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2810 0 1 {name=l7355 sig_type=std_logic lab=drive}
T {as Nload1} 1460 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 2780 0 0 {name=Nload6 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1880 2780 0 0 {name=l7356 sig_type=std_logic lab=left}
C {lab_pin.sym} 1920 2750 0 1 {name=l7357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 2780 0 1 {name=l7358 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 2810 0 1 {name=l7359 sig_type=std_logic lab=drive}
T {as Nload1} 1880 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2320 2780 0 0 {name=Nload7 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 2300 2780 0 0 {name=l7360 sig_type=std_logic lab=left}
C {lab_pin.sym} 2340 2750 0 1 {name=l7361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 2780 0 1 {name=l7362 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 2810 0 1 {name=l7363 sig_type=std_logic lab=drive}
T {as Nload1} 2300 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2740 2780 0 0 {name=Nload8 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 2720 2780 0 0 {name=l7364 sig_type=std_logic lab=left}
C {lab_pin.sym} 2760 2750 0 1 {name=l7365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 2780 0 1 {name=l7366 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 2810 0 1 {name=l7367 sig_type=std_logic lab=drive}
T {as Nload1} 2720 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3160 2780 0 0 {name=Nload9 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 3140 2780 0 0 {name=l7368 sig_type=std_logic lab=left}
C {lab_pin.sym} 3180 2750 0 1 {name=l7369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 2780 0 1 {name=l7370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 2810 0 1 {name=l7371 sig_type=std_logic lab=drive}
T {as Nload1} 3140 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3580 2780 0 0 {name=Nload10 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 3560 2780 0 0 {name=l7372 sig_type=std_logic lab=left}
C {lab_pin.sym} 3600 2750 0 1 {name=l7373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 2780 0 1 {name=l7374 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 2810 0 1 {name=l7375 sig_type=std_logic lab=drive}
T {as Nload1} 3560 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4000 2780 0 0 {name=Nload11 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 3980 2780 0 0 {name=l7376 sig_type=std_logic lab=left}
C {lab_pin.sym} 4020 2750 0 1 {name=l7377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 2780 0 1 {name=l7378 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 2810 0 1 {name=l7379 sig_type=std_logic lab=drive}
T {as Nload1} 3980 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4420 2780 0 0 {name=Nload12 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 4400 2780 0 0 {name=l7380 sig_type=std_logic lab=left}
C {lab_pin.sym} 4440 2750 0 1 {name=l7381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 2780 0 1 {name=l7382 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 2810 0 1 {name=l7383 sig_type=std_logic lab=drive}
T {as Nload1} 4400 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4840 2780 0 0 {name=Nload13 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 4820 2780 0 0 {name=l7384 sig_type=std_logic lab=left}
C {lab_pin.sym} 4860 2750 0 1 {name=l7385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 2780 0 1 {name=l7386 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 2810 0 1 {name=l7387 sig_type=std_logic lab=drive}
T {as Nload1} 4820 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5260 2780 0 0 {name=Nload14 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 5240 2780 0 0 {name=l7388 sig_type=std_logic lab=left}
C {lab_pin.sym} 5280 2750 0 1 {name=l7389 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 2780 0 1 {name=l7390 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 2810 0 1 {name=l7391 sig_type=std_logic lab=drive}
T {as Nload1} 5240 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5680 2780 0 0 {name=Nload15 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 5660 2780 0 0 {name=l7392 sig_type=std_logic lab=left}
C {lab_pin.sym} 5700 2750 0 1 {name=l7393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 2780 0 1 {name=l7394 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 2810 0 1 {name=l7395 sig_type=std_logic lab=drive}
T {as Nload1} 5660 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6100 2780 0 0 {name=Nload16 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 6080 2780 0 0 {name=l7396 sig_type=std_logic lab=left}
C {lab_pin.sym} 6120 2750 0 1 {name=l7397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 2780 0 1 {name=l7398 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 2810 0 1 {name=l7399 sig_type=std_logic lab=drive}
T {as Nload1} 6080 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6520 2780 0 0 {name=Nload17 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 6500 2780 0 0 {name=l7400 sig_type=std_logic lab=left}
C {lab_pin.sym} 6540 2750 0 1 {name=l7401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 2780 0 1 {name=l7402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 2810 0 1 {name=l7403 sig_type=std_logic lab=drive}
T {as Nload1} 6500 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6940 2780 0 0 {name=Nload18 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 6920 2780 0 0 {name=l7404 sig_type=std_logic lab=left}
C {lab_pin.sym} 6960 2750 0 1 {name=l7405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6960 2780 0 1 {name=l7406 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6960 2810 0 1 {name=l7407 sig_type=std_logic lab=drive}
T {as Nload1} 6920 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 7360 2780 0 0 {name=Nload19 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 7340 2780 0 0 {name=l7408 sig_type=std_logic lab=left}
C {lab_pin.sym} 7380 2750 0 1 {name=l7409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7380 2780 0 1 {name=l7410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7380 2810 0 1 {name=l7411 sig_type=std_logic lab=drive}
T {as Nload1} 7340 2825 0 0 0.15 0.15 {}
C {devices/pfet.sym} 7780 2780 0 0 {name=Nload20 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 7760 2780 0 0 {name=l7412 sig_type=std_logic lab=left}
C {lab_pin.sym} 7800 2750 0 1 {name=l7413 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7800 2780 0 1 {name=l7414 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7800 2810 0 1 {name=l7415 sig_type=std_logic lab=drive}
T {as Nload1} 7760 2825 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 0 0 0 {name=Ntail model=nmos_lvt nfin=4 nf=27}
C {lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 sig_type=std_logic lab=common}
C {lab_pin.sym} 1500 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {27 bias units: holds the mirror at the density of Npull} 1460 45 0 0 0.15 0.15 {}
T {output stage} -300 150 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 260 0 0 {name=Npull model=pmos_slvt nfin=4 nf=32}
C {lab_pin.sym} -220 260 0 0 {name=l21 sig_type=std_logic lab=drive}
C {lab_pin.sym} -180 230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 290 0 1 {name=l24 sig_type=std_logic lab=out}
T {sources Nsink plus 63 uA at vdd - 0.2 V} -220 305 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 260 0 0 {name=Nsink model=nmos_lvt nfin=4 nf=100}
C {lab_pin.sym} 200 260 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 230 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 290 0 1 {name=l28 sig_type=std_logic lab=vss}
T {100 bias units: takes 63 uA with margin} 200 305 0 0 0.15 0.15 {}
C {devices/cap.sym} 640 260 0 0 {name=Cmiller value=800f}
C {lab_pin.sym} 640 230 0 1 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 640 290 0 1 {name=l30 sig_type=std_logic lab=out}
T {pole splitting} 620 305 0 0 0.15 0.15 {}
C {devices/cap.sym} 1060 260 0 0 {name=Chold value=1p}
C {lab_pin.sym} 1060 230 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 290 0 1 {name=l32 sig_type=std_logic lab=vss}
T {absorbs the pump pulses} 1040 305 0 0 0.15 0.15 {}
C {devices/wire.sym} -200 520 0 0 {name=Cw1}
C {lab_pin.sym} -200 500 0 1 {name=l33 sig_type=std_logic lab=left}
C {lab_pin.sym} -200 530 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/wire.sym} -40 520 0 0 {name=Cw2}
C {lab_pin.sym} -40 500 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} -40 530 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/wire.sym} 120 520 0 0 {name=Cw3}
C {lab_pin.sym} 120 500 0 1 {name=l37 sig_type=std_logic lab=common}
C {lab_pin.sym} 120 530 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/wire.sym} 280 520 0 0 {name=Cw4}
C {lab_pin.sym} 280 500 0 1 {name=l39 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 530 0 1 {name=l40 sig_type=std_logic lab=vss}
