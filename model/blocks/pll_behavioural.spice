* Behavioural PLL top

.subckt pll ref_in clk_out div4 phase_ok band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ rstep0 rstep1 rstep2 bias_en pump_en force_up force_dn hold_low hold_mid hold_high vdd vss

* reference and phase detection
xref_rx ref_in ref vdd vss ref_rx
xpfd ref div16 pump_en force_up force_dn up upb dn dnb vdd vss pfd
xlock up dn phase_ok vdd vss lock_window

* pump and filter
xbias bias_en nbias pbias vdd vss bias
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl dummy nbias pbias vdd vss cp
xcp_amp vctrl dummy nbias vdd vss cp_amp
xfilter vctrl c1 rstep0 rstep1 rstep2 vdd vss loop_filter
xpreset vctrl c1 hold_low hold_mid hold_high vdd vss vctrl_preset

* oscillator, divider and output
xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd vss ring
xdivider tap_div div2 div4 div8 div16 vdd vss divider
xbuffer tap_out clk_out vdd vss out_buffer

.ends
