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
T {input stage} -300 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 0 0 0 {name=Nfeedback1 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} -220 0 0 0 {name=l5000 sig_type=std_logic lab=out}
C {lab_pin.sym} -180 -30 0 1 {name=l5001 sig_type=std_logic lab=left}
C {lab_pin.sym} -180 0 0 1 {name=l5002 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l5003 sig_type=std_logic lab=common}
T {four of 4 fins, slvt in deep weak inversion: works down to 0.2 V} -220 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 0 0 0 {name=Nfeedback2 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 1880 0 0 0 {name=l5004 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 -30 0 1 {name=l5005 sig_type=std_logic lab=left}
C {lab_pin.sym} 1920 0 0 1 {name=l5006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 30 0 1 {name=l5007 sig_type=std_logic lab=common}
T {as Nfeedback1} 1880 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2320 0 0 0 {name=Nfeedback3 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 2300 0 0 0 {name=l5008 sig_type=std_logic lab=out}
C {lab_pin.sym} 2340 -30 0 1 {name=l5009 sig_type=std_logic lab=left}
C {lab_pin.sym} 2340 0 0 1 {name=l5010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 30 0 1 {name=l5011 sig_type=std_logic lab=common}
T {as Nfeedback1} 2300 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2740 0 0 0 {name=Nfeedback4 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 2720 0 0 0 {name=l5012 sig_type=std_logic lab=out}
C {lab_pin.sym} 2760 -30 0 1 {name=l5013 sig_type=std_logic lab=left}
C {lab_pin.sym} 2760 0 0 1 {name=l5014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 30 0 1 {name=l5015 sig_type=std_logic lab=common}
T {as Nfeedback1} 2720 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 0 0 0 {name=Ninput1 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 200 0 0 0 {name=l5016 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -30 0 1 {name=l5017 sig_type=std_logic lab=drive}
C {lab_pin.sym} 240 0 0 1 {name=l5018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l5019 sig_type=std_logic lab=common}
T {equal to Nfeedback} 200 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3160 0 0 0 {name=Ninput2 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 3140 0 0 0 {name=l5020 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3180 -30 0 1 {name=l5021 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3180 0 0 1 {name=l5022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 30 0 1 {name=l5023 sig_type=std_logic lab=common}
T {as Ninput1} 3140 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3580 0 0 0 {name=Ninput3 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 3560 0 0 0 {name=l5024 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3600 -30 0 1 {name=l5025 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3600 0 0 1 {name=l5026 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 30 0 1 {name=l5027 sig_type=std_logic lab=common}
T {as Ninput1} 3560 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 0 0 0 {name=Ninput4 model=nmos_slvt nfin=4 nf=1}
C {lab_pin.sym} 3980 0 0 0 {name=l5028 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4020 -30 0 1 {name=l5029 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4020 0 0 1 {name=l5030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 30 0 1 {name=l5031 sig_type=std_logic lab=common}
T {as Ninput1} 3980 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 0 0 0 {name=Nmirror1 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 620 0 0 0 {name=l5032 sig_type=std_logic lab=left}
C {lab_pin.sym} 660 -30 0 1 {name=l5033 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l5034 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 30 0 1 {name=l5035 sig_type=std_logic lab=left}
T {three single fins, slvt at the density of Npull: pair headroom at the top} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4420 0 0 0 {name=Nmirror2 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 4400 0 0 0 {name=l5036 sig_type=std_logic lab=left}
C {lab_pin.sym} 4440 -30 0 1 {name=l5037 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 0 0 1 {name=l5038 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 30 0 1 {name=l5039 sig_type=std_logic lab=left}
T {as Nmirror1} 4400 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4840 0 0 0 {name=Nmirror3 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 4820 0 0 0 {name=l5040 sig_type=std_logic lab=left}
C {lab_pin.sym} 4860 -30 0 1 {name=l5041 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 0 0 1 {name=l5042 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 30 0 1 {name=l5043 sig_type=std_logic lab=left}
T {as Nmirror1} 4820 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1060 0 0 0 {name=Nload1 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 1040 0 0 0 {name=l5044 sig_type=std_logic lab=left}
C {lab_pin.sym} 1080 -30 0 1 {name=l5045 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l5046 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 30 0 1 {name=l5047 sig_type=std_logic lab=drive}
T {equal to Nmirror} 1040 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5260 0 0 0 {name=Nload2 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 5240 0 0 0 {name=l5048 sig_type=std_logic lab=left}
C {lab_pin.sym} 5280 -30 0 1 {name=l5049 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 0 0 1 {name=l5050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 30 0 1 {name=l5051 sig_type=std_logic lab=drive}
T {as Nload1} 5240 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5680 0 0 0 {name=Nload3 model=pmos_slvt nfin=1 nf=1}
C {lab_pin.sym} 5660 0 0 0 {name=l5052 sig_type=std_logic lab=left}
C {lab_pin.sym} 5700 -30 0 1 {name=l5053 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 0 0 1 {name=l5054 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 30 0 1 {name=l5055 sig_type=std_logic lab=drive}
T {as Nload1} 5660 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1480 0 0 0 {name=Ntail model=nmos_lvt nfin=4 nf=4}
C {lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 sig_type=std_logic lab=common}
C {lab_pin.sym} 1500 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 bias units} 1460 45 0 0 0.15 0.15 {}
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
C {devices/cap.sym} 640 260 0 0 {name=Cmiller value=200f}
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
