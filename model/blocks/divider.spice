* Behavioural ripple divider

.subckt divider clk div2 div4 div8 div16 vdd vss
.func high(x, level) {0.5*(1 + tanh(40*(x - level)))}

bclock clock 0 v = v(clk,vss)/v(vdd,vss)

* divide-by-two stages
* The master is open below 45% of its clock and the slave above 55%, so the two never race.
bmaster2 0 master2 i = 1m*((1 - high(v(clock), 0.45))*(1 - high(v(slave2), 0.5) - v(master2))
+ + 0.2*(high(v(master2), 0.5) - v(master2)))
bslave2 0 slave2 i = 1m*(high(v(clock), 0.55)*(high(v(master2), 0.5) - v(slave2))
+ + 0.2*(high(v(slave2), 0.5) - v(slave2)))
bmaster4 0 master4 i = 1m*((1 - high(v(slave2), 0.45))*(1 - high(v(slave4), 0.5) - v(master4))
+ + 0.2*(high(v(master4), 0.5) - v(master4)))
bslave4 0 slave4 i = 1m*(high(v(slave2), 0.55)*(high(v(master4), 0.5) - v(slave4))
+ + 0.2*(high(v(slave4), 0.5) - v(slave4)))
bmaster8 0 master8 i = 1m*((1 - high(v(slave4), 0.45))*(1 - high(v(slave8), 0.5) - v(master8))
+ + 0.2*(high(v(master8), 0.5) - v(master8)))
bslave8 0 slave8 i = 1m*(high(v(slave4), 0.55)*(high(v(master8), 0.5) - v(slave8))
+ + 0.2*(high(v(slave8), 0.5) - v(slave8)))
bmaster16 0 master16 i = 1m*((1 - high(v(slave8), 0.45))*(1 - high(v(slave16), 0.5) - v(master16))
+ + 0.2*(high(v(master16), 0.5) - v(master16)))
bslave16 0 slave16 i = 1m*(high(v(slave8), 0.55)*(high(v(master16), 0.5) - v(slave16))
+ + 0.2*(high(v(slave16), 0.5) - v(slave16)))
cmaster2 master2 0 3f
cslave2 slave2 0 3f
cmaster4 master4 0 3f
cslave4 slave4 0 3f
cmaster8 master8 0 3f
cslave8 slave8 0 3f
cmaster16 master16 0 3f
cslave16 slave16 0 3f

* outputs
bdiv2 div2 vss v = v(vdd,vss)*v(slave2)
bdiv4 div4 vss v = v(vdd,vss)*v(slave4)
bdiv8 div8 vss v = v(vdd,vss)*v(slave8)
bdiv16 div16 vss v = v(vdd,vss)*v(slave16)
cwire2 div2 vss {cwire}
cwire4 div4 vss {cwire}
cwire8 div8 vss {cwire}
cwire16 div16 vss {cwire}

.ends
