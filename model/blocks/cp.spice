* Behavioural steering charge pump

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 out dummy nbias pbias vdd vss

* pump code
bcode code 0 v = (v(icp0,vss) > v(vdd,vss)/2) + 2*(v(icp1,vss) > v(vdd,vss)/2)
+ + 4*(v(icp2,vss) > v(vdd,vss)/2) + 8*(v(icp3,vss) > v(vdd,vss)/2)
+ + 16*(v(icp4,vss) > v(vdd,vss)/2) + 32*(v(icp5,vss) > v(vdd,vss)/2)

* steering shares
bup_share up_share 0 v = max(0, min(1, 0.5 + v(up,upb)/(2*v(vdd,vss))))
bdn_share dn_share 0 v = max(0, min(1, 0.5 + v(dn,dnb)/(2*v(vdd,vss))))

* unit currents, 1 uA a code step
* Each source loses its current linearly in the last 100 mV to its rail, like a mirror leaving saturation.
bsource vdd out i = 1u*v(code)*v(up_share)*max(0, min(1, v(vdd,out)/0.1))
bsink out vss i = 1u*v(code)*v(dn_share)*max(0, min(1, v(out,vss)/0.1))
bsource_dummy vdd dummy i = 1u*v(code)*(1 - v(up_share))*max(0, min(1, v(vdd,dummy)/0.1))
bsink_dummy dummy vss i = 1u*v(code)*(1 - v(dn_share))*max(0, min(1, v(dummy,vss)/0.1))

.ends
