* Behavioural bias

.subckt bias en nbias pbias vdd vss
bon on 0 v = max(0, min(1, v(en,vss)/v(vdd,vss)))
bnbias nbias vss v = 0.3*v(on)
bpbias pbias vss v = v(vdd,vss) - 0.3*v(on)
cwire_n nbias vss {cwire}
cwire_p pbias vss {cwire}
.ends
