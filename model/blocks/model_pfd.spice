* Tri-state PFD with its reset pulse

.subckt model_pfd ref div en force_up force_dn up dn vdd vss reset_pulse=30p
.func high(x, level) {0.5*(1 + tanh(40*(x - level)))}

* inputs, enable and force
bref ref_level 0 v = v(ref,vss)/v(vdd,vss)
bdiv div_level 0 v = v(div,vss)/v(vdd,vss)
ben enable 0 v = high(v(en,vss)/v(vdd,vss), 0.5)
bforce_up forced_up 0 v = high(v(force_up,vss)/v(vdd,vss), 0.5)
bforce_dn forced_dn 0 v = high(v(force_dn,vss)/v(vdd,vss), 0.5)

* master-slave flip-flops, D at enable, cleared by the reset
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
* The line takes the flip-flops' own 0.9 ps out of the pulse, so aligned inputs give reset_pulse.
bboth both 0 v = high(v(slave_up), 0.5)*high(v(slave_dn), 0.5)
tdelay both 0 both_late 0 z0=1k td={reset_pulse - 0.9p}
rdelay both_late 0 1k
bclear clear 0 v = 1 - (1 - high(v(both_late), 0.5))*v(enable)

* outputs, 0 to 1, raised by the force inputs
bup up vss v = max(high(v(slave_up), 0.5), v(forced_up))
bdn dn vss v = max(high(v(slave_dn), 0.5), v(forced_dn))

.ends
