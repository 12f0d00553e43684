* Ring and divider fitted at one corner: div16 from the ring's phase

.subckt oscillator_fit vctrl div16 vdd vss target=4e9 centre=0.35 f0=4e9 f1=7e9 f2=0 delay=100p sharp=70

* ring frequency less the target, in MHz, from a quadratic fit at the chosen band
bdetune detune 0 v = ({f0} - {target} + {f1}*(v(vctrl,vss) - {centre})
+ + {f2}*(v(vctrl,vss) - {centre})*(v(vctrl,vss) - {centre}))/1e6

* Only the phase gained on the target is integrated, in ring cycles, so the state stays near zero
* and keeps its resolution over a microsecond. The target's own phase comes from time.
aexcess detune excess excess_phase
.model excess_phase int(gain=1e6 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1)

* div16 rises when the ring has counted 16 cycles, one divider delay later
bdiv16 div16 vss v = v(vdd,vss)/2*(1 + tanh({sharp}*sin(2*pi*({target}*(time - {delay}) + v(excess))/16)))
cwire16 div16 vss {cwire}

.ends oscillator_fit
