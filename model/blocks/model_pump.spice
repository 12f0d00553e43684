* Charge pump as its measured up and down currents at each code

* The deck defines pump_up(code) and pump_down(code), the currents measured at this corner.
.subckt model_pump up dn icp0 icp1 icp2 icp3 icp4 icp5 out vdd vss

bcode code 0 v = (v(icp0,vss) > v(vdd,vss)/2) + 2*(v(icp1,vss) > v(vdd,vss)/2)
+ + 4*(v(icp2,vss) > v(vdd,vss)/2) + 8*(v(icp3,vss) > v(vdd,vss)/2)
+ + 16*(v(icp4,vss) > v(vdd,vss)/2) + 32*(v(icp5,vss) > v(vdd,vss)/2)

* Each source loses its current in the last 100 mV to its rail, like a mirror leaving saturation.
bpump out vss i = pump_down(v(code))*v(dn,vss)*max(0, min(1, v(out,vss)/0.1))
+ - pump_up(v(code))*v(up,vss)*max(0, min(1, v(vdd,out)/0.1))

.ends
