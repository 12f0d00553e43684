* Lock window on the PFD outputs

.subckt model_lock_window up dn phase_ok vdd vss reset_pulse=30p threshold=25p
.func high(x, level) {0.5*(1 + tanh(40*(x - level)))}

* ORed pulse, and its copy delayed by the reset pulse plus the threshold
* The extra 1.5 ps is the time the latch needs to see the pulse end before its clock.
bpulse pulse 0 v = 1 - (1 - high(v(up,vss), 0.5))*(1 - high(v(dn,vss), 0.5))
tdelay pulse 0 pulse_late 0 z0=1k td={reset_pulse + threshold + 1.5p}
rdelay pulse_late 0 1k

* flip-flop that samples the inverted pulse on the delayed rising edge
bmaster 0 master i = 1m*((1 - high(v(pulse_late), 0.45))*(1 - v(pulse) - v(master))
+ + 0.2*(high(v(master), 0.5) - v(master)))
bslave 0 slave i = 1m*(high(v(pulse_late), 0.55)*(high(v(master), 0.5) - v(slave))
+ + 0.2*(high(v(slave), 0.5) - v(slave)))
cmaster master 0 3f
cslave slave 0 3f

bphase_ok phase_ok vss v = v(vdd,vss)*high(v(slave), 0.5)

.ends
