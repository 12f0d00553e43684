* Behavioural unity-gain dummy-branch amplifier

.subckt cp_amp inp out nbias vdd vss
bfollow drive vss v = max(0, min(v(vdd,vss), v(inp,vss)))
routput drive out 100
cwire_out out vss {cwire}
.ends
