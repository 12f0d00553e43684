* Phase-domain ring oscillator

.param ring_f0=4e9 ring_kvco=4e9 ring_step=0.035

.subckt ring vctrl b0 b1 b2 b3 b4 tap_div tap_out vdd vss

* band code
bcode code 0 v = (v(b0,vss) > v(vdd,vss)/2) + 2*(v(b1,vss) > v(vdd,vss)/2)
+ + 4*(v(b2,vss) > v(vdd,vss)/2) + 8*(v(b3,vss) > v(vdd,vss)/2) + 16*(v(b4,vss) > v(vdd,vss)/2)

* frequency in GHz
bfrequency frequency 0 v = max({ring_f0}*pow(1 + {ring_step}, 16 - v(code))
+ + {ring_kvco}*(v(vctrl,vss) - v(vdd,vss)/2), 0.1*{ring_f0}) / 1e9

* phase in cycles
* The integrator starts at the first time point, and the resistor gives the operating point a DC path.
* Its leak stays within 1 ppm of the frequency over a microsecond.
bphase 0 phase i = 1m*v(frequency)*(time > 0)
cphase phase 0 1p
rphase phase 0 1e12

* taps
btap_div tap_div vss v = v(vdd,vss)/2*(1 - tanh(4*cos(2*pi*v(phase))))
btap_out tap_out vss v = v(vdd,vss)/2*(1 - tanh(4*cos(2*pi*v(phase))))
cwire_div tap_div vss {cwire}
cwire_out tap_out vss {cwire}

.ends
