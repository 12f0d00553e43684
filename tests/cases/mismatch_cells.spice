* two stages in a chain, with continued and quoted device lines
.subckt stage in out vdd vss
Nmp out in vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej='4 * 2 * 7.3e-16'
+ adej='4 * 2 * 7.3e-16'
Nmn out in vss vss nmos_lvt l=20n nfin=4 nf=2
Cw1 out vss 'cwire'
.ends
.subckt chain in out vdd vss
x1 in mid vdd vss stage
x2 mid out vdd vss stage
Rload out vss '10k * rscale'
.ends
