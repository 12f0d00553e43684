* Loop filter with the resistor trim: R = 2.2k x rscale x 14 / (14 - step), step = rstep[2:0]
* R_main is always in; each branch conducts while its bit is 0 (a bit is 1 above vdd/2), as the cell's
* transmission gates do, here without their resistance or leakage

.subckt model_loop_filter vctrl c1 rstep0 rstep1 rstep2 vdd vss
rmain vctrl c1 {4.4k*rscale}
bbranch vctrl c1 i = v(vctrl,c1) * ((v(rstep0,vss) < v(vdd,vss)/2) / ({30.8k*rscale})
+ + (v(rstep1,vss) < v(vdd,vss)/2) / ({15.4k*rscale}) + (v(rstep2,vss) < v(vdd,vss)/2) / ({7.7k*rscale}))
c1 c1 vss {70p*cscale}
c2 vctrl vss {3p*cscale}
.ends
