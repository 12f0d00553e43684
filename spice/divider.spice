* TSPC divider
.subckt divider clk div2 div4 div8 div16 vdd vss

* Full-swing edges for the first stage
Xbuffer clk clk_buffered vdd vss divider_buffer

* Ripple chain
Xstage1 clk_buffered div2 div2b vdd vss tspc_div2
Xstage2 div2 div4 div4b vdd vss tspc_div2
Xstage3 div4 div8 div8b vdd vss tspc_div2
Xstage4 div8 div16 div16b vdd vss tspc_div2

.ends divider
