* Loop filter

.subckt model_loop_filter vctrl c1 vss
r1 vctrl c1 {2.2k*rscale}
c1 c1 vss {70p*cscale}
c2 vctrl vss {3p*cscale}
.ends
