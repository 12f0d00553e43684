* Behavioural lock window

.subckt lock_window up dn phase_ok vdd vss
.func high(x, level) {0.5*(1 + tanh(40*(x - level)))}

* ORed pulse and its copy delayed by the PFD reset delay plus 25 ps
bpulse pulse 0 v = 1 - (1 - high(v(up,vss)/v(vdd,vss), 0.5))*(1 - high(v(dn,vss)/v(vdd,vss), 0.5))
tdelay pulse 0 pulse_late 0 z0=1k td=75p
rdelay pulse_late 0 1k

* flip-flop sampling the inverted pulse on the delayed rising edge
bmaster 0 master i = 1m*((1 - high(v(pulse_late), 0.45))*(1 - v(pulse) - v(master))
+ + 0.2*(high(v(master), 0.5) - v(master)))
bslave 0 slave i = 1m*(high(v(pulse_late), 0.55)*(high(v(master), 0.5) - v(slave))
+ + 0.2*(high(v(slave), 0.5) - v(slave)))
cmaster master 0 3f
cslave slave 0 3f

bphase_ok phase_ok vss v = v(vdd,vss)*v(slave)
cwire_out phase_ok vss {cwire}

.ends
