* Behavioural tri-state PFD

.subckt pfd ref div en force_up force_dn up upb dn dnb vdd vss
.func high(x, level) {0.5*(1 + tanh(40*(x - level)))}

* inputs
bref ref_level 0 v = v(ref,vss)/v(vdd,vss)
bdiv div_level 0 v = v(div,vss)/v(vdd,vss)
ben enable 0 v = high(v(en,vss)/v(vdd,vss), 0.5)
bforce_up forced_up 0 v = high(v(force_up,vss)/v(vdd,vss), 0.5)
bforce_dn forced_dn 0 v = high(v(force_dn,vss)/v(vdd,vss), 0.5)

* flip-flops with D at en, cleared by the reset
bmaster_up 0 master_up i = 1m*((1 - high(v(ref_level), 0.45))*(v(enable) - v(master_up))
+ + 0.2*(high(v(master_up), 0.5) - v(master_up)) - 3*v(clear)*v(master_up))
bslave_up 0 slave_up i = 1m*(high(v(ref_level), 0.55)*(high(v(master_up), 0.5) - v(slave_up))
+ + 0.2*(high(v(slave_up), 0.5) - v(slave_up)) - 3*v(clear)*v(slave_up))
bmaster_dn 0 master_dn i = 1m*((1 - high(v(div_level), 0.45))*(v(enable) - v(master_dn))
+ + 0.2*(high(v(master_dn), 0.5) - v(master_dn)) - 3*v(clear)*v(master_dn))
bslave_dn 0 slave_dn i = 1m*(high(v(div_level), 0.55)*(high(v(master_dn), 0.5) - v(slave_dn))
+ + 0.2*(high(v(slave_dn), 0.5) - v(slave_dn)) - 3*v(clear)*v(slave_dn))
cmaster_up master_up 0 3f
cslave_up slave_up 0 3f
cmaster_dn master_dn 0 3f
cslave_dn slave_dn 0 3f

* reset path
* The line delay is tuned so that the shorter output pulse lasts 50 ps at its outputs.
bboth both 0 v = high(v(slave_up), 0.5)*high(v(slave_dn), 0.5)
tdelay both 0 both_late 0 z0=1k td=50p
rdelay both_late 0 1k
bclear clear 0 v = 1 - (1 - high(v(both_late), 0.5))*v(enable)

* outputs with a 5 ps time constant, raised by the force inputs
bup_edge 0 up_edge i = 1m*(max(v(slave_up), v(forced_up)) - v(up_edge))
bdn_edge 0 dn_edge i = 1m*(max(v(slave_dn), v(forced_dn)) - v(dn_edge))
cup_edge up_edge 0 5f
cdn_edge dn_edge 0 5f
bup up vss v = v(vdd,vss)*v(up_edge)
bupb upb vss v = v(vdd,vss)*(1 - v(up_edge))
bdn dn vss v = v(vdd,vss)*v(dn_edge)
bdnb dnb vss v = v(vdd,vss)*(1 - v(dn_edge))
cwire_up up vss {cwire}
cwire_upb upb vss {cwire}
cwire_dn dn vss {cwire}
cwire_dnb dnb vss {cwire}

.ends
