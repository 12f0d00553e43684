* Loop filter

.subckt loop_filter vctrl c1 vss
r1 vctrl c1 {5k*rscale}
c1 c1 vss {35p*cscale}
c2 vctrl vss {2.2p*cscale}
.ends
