* Behavioural output buffer

.subckt out_buffer in out vdd vss
bslice drive vss v = v(vdd,vss)/2*(1 + tanh(20*(v(in,vss) - v(vdd,vss)/2)))
routput drive out 100
cwire_out out vss {cwire}
.ends
