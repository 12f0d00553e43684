* Control preset from the ladder taps

.subckt model_preset vctrl c1 hold_low hold_mid hold_high vdd vss

* switch states
blow on_low 0 v = max(0, min(1, v(hold_low,vss)/v(vdd,vss)))
bmid on_mid 0 v = max(0, min(1, v(hold_mid,vss)/v(vdd,vss)))
bhigh on_high 0 v = max(0, min(1, v(hold_high,vss)/v(vdd,vss)))

* The ladder puts its outer taps 16.05 / 220.1 of vdd from mid, 51 mV at 0.7 V.
bstep step 0 v = v(vdd,vss)*16.05/220.1

* taps through 100 ohm, which gives C1 a time constant of 7 ns
* Open switches leak 1 nS to mid, so the operating point never sees a floating filter.
bforce_vctrl vctrl vss i = (v(on_low)*(v(vctrl,vss) - v(vdd,vss)/2 + v(step))
+ + v(on_mid)*(v(vctrl,vss) - v(vdd,vss)/2)
+ + v(on_high)*(v(vctrl,vss) - v(vdd,vss)/2 - v(step)))/100 + 1n*(v(vctrl,vss) - v(vdd,vss)/2)
bforce_c1 c1 vss i = (v(on_low)*(v(c1,vss) - v(vdd,vss)/2 + v(step))
+ + v(on_mid)*(v(c1,vss) - v(vdd,vss)/2)
+ + v(on_high)*(v(c1,vss) - v(vdd,vss)/2 - v(step)))/100 + 1n*(v(c1,vss) - v(vdd,vss)/2)

.ends
