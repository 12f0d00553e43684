* Behavioural lock window

.subckt lock_window up dn phase_ok vdd vss
.func high(x, level) {0.5*(1 + tanh(40*(x - level)))}

* first edge of either output, and the sample clock 37 ps later (the cell's threshold at tt)
bup up_level 0 v = high(v(up,vss)/v(vdd,vss), 0.5)
bdn dn_level 0 v = high(v(dn,vss)/v(vdd,vss), 0.5)
beither either 0 v = 1 - (1 - v(up_level))*(1 - v(dn_level))
tdelay either 0 sample 0 z0=1k td=37p
rdelay sample 0 1k

* both edges arrived, held until the pulse and its sample have ended
bboth 0 both i = 10m*(v(up_level)*v(dn_level)*(1 - v(both))
+ - (1 - v(either))*(1 - high(v(sample), 0.5))*v(both))
cboth both 0 3f

* flip-flop sampling both on the rising sample clock
bmaster 0 master i = 1m*((1 - high(v(sample), 0.45))*10*(v(both) - v(master))
+ + 0.2*(high(v(master), 0.5) - v(master)))
bslave 0 slave i = 1m*(high(v(sample), 0.55)*(high(v(master), 0.5) - v(slave))
+ + 0.2*(high(v(slave), 0.5) - v(slave)))
cmaster master 0 3f
cslave slave 0 3f

bphase_ok phase_ok vss v = v(vdd,vss)*v(slave)
cwire_out phase_ok vss {cwire}

.ends
