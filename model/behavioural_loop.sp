Behavioural PLL loop, phase step at the typical corner

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param period=4n phase_step=100p
* The reference is placed on the divider's first edge, so the loop starts in phase before the step.
.param ref_delay=59.6p
.param release={ref_delay + 4.5*period}
.csparam release={release}
.options method=trap

.include blocks/ring.spice
.include blocks/divider.spice
.include blocks/ref_rx.spice
.include blocks/pfd.spice
.include blocks/lock_window.spice
.include blocks/bias.spice
.include blocks/cp.spice
.include blocks/cp_amp.spice
.include blocks/loop_filter.spice
.include blocks/vctrl_preset.spice
.include blocks/out_buffer.spice
.include blocks/pll_behavioural.spice

xpll ref_in clk_out div4 phase_ok band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ rstep0 rstep1 rstep2 bias_en pump_en force_up force_dn hold_low hold_mid hold_high vdd vss pll

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* band code 16
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}

* pump code 40
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 {vdd}
vicp4 icp4 0 0
vicp5 icp5 0 {vdd}

* filter resistor trim at step 0
vrstep0 rstep0 0 0
vrstep1 rstep1 0 0
vrstep2 rstep2 0 0

* preset at mid, then release with the pump on
vbias_en bias_en 0 {vdd}
vhold_low hold_low 0 0
vhold_mid hold_mid 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
vhold_high hold_high 0 0
vpump_en pump_en 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
vforce_up force_up 0 0
vforce_dn force_dn 0 0

* reference, every edge after the release late by the phase step
* The switch-over waits a quarter period, when both copies are low.
vref_early ref_early 0 pulse(0 {vdd} {ref_delay} 20p 20p {period/2 - 20p} {period})
vref_late ref_late 0 pulse(0 {vdd} {ref_delay + phase_step} 20p 20p {period/2 - 20p} {period})
bref ref_source 0 v = time < {release + period/4} ? v(ref_early) : v(ref_late)
rref ref_source ref_in 200

* loads
cload clk_out 0 50f
cdiv4 div4 0 1f
cphase_ok phase_ok 0 1f

.control
tran 1p 300n 0 1p
print release
wrdata behavioural_loop.dat v(xpll.vctrl) v(xpll.ref) v(xpll.div16)
echo DECK-END
.endc

.end
