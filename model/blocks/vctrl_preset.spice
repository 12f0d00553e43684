* Behavioural control preset

.subckt vctrl_preset vctrl c1 hold_low hold_mid hold_high vdd vss

* switch states
blow on_low 0 v = max(0, min(1, v(hold_low,vss)/v(vdd,vss)))
bmid on_mid 0 v = max(0, min(1, v(hold_mid,vss)/v(vdd,vss)))
bhigh on_high 0 v = max(0, min(1, v(hold_high,vss)/v(vdd,vss)))

* ladder taps through 100 ohm
* Open switches leak 1 nS to mid, which keeps the operating point from seeing a floating filter.
bforce_vctrl vctrl vss i = (v(on_low)*(v(vctrl,vss) - v(vdd,vss)/2 + 0.05)
+ + v(on_mid)*(v(vctrl,vss) - v(vdd,vss)/2)
+ + v(on_high)*(v(vctrl,vss) - v(vdd,vss)/2 - 0.05))/100 + 1n*(v(vctrl,vss) - v(vdd,vss)/2)
bforce_c1 c1 vss i = (v(on_low)*(v(c1,vss) - v(vdd,vss)/2 + 0.05)
+ + v(on_mid)*(v(c1,vss) - v(vdd,vss)/2)
+ + v(on_high)*(v(c1,vss) - v(vdd,vss)/2 - 0.05))/100 + 1n*(v(c1,vss) - v(vdd,vss)/2)

.ends
