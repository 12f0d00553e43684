* two cells of a leaf netlist
.subckt ffnsd_stage in1 in3 out vctrl vdd vss
Nmp out in3 vdd vdd pmos_lvt l=20n nfin=4 nf=17
Nmn out in1 vss vss nmos_lvt l=20n nfin=4 nf=26
Cw1 out vss 'cwire'
.ends ffnsd_stage
.subckt bias en nbias pbias vdd vss
Nref ref_mid nbias vss vss nmos_lvt l=20n nfin=4 nf=1
Rref tail vss '58k * rscale'
.ends
