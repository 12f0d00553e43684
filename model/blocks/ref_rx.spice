* Behavioural reference receiver

.subckt ref_rx in out vdd vss
bslice drive vss v = v(vdd,vss)/2*(1 + tanh(20*(v(in,vss) - v(vdd,vss)/2)))
routput drive out 1k
coutput out vss 5f
.ends
