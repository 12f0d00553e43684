* Seven-stage NSD ring (FFNSD without feed-forward) with its band banks

.subckt ring_nsd vctrl b0 b1 b2 b3 b4 tap_div tap_out vdd vss

* stage k: Mn from node k-1, Mp from node k-3
xs1 n7 n5 tap_div vctrl vdd vss nsd_stage
xs2 tap_div n6 n2 vctrl vdd vss nsd_stage
xs3 n2 n7 n3 vctrl vdd vss nsd_stage
xs4 n3 tap_div tap_out vctrl vdd vss nsd_stage
xs5 tap_out n2 n5 vctrl vdd vss nsd_stage
xs6 n5 n3 n6 vctrl vdd vss nsd_stage
xs7 n6 tap_out n7 vctrl vdd vss nsd_stage

* band banks
xb1 tap_div b0 b1 b2 b3 b4 vss band_bank
xb2 n2 b0 b1 b2 b3 b4 vss band_bank
xb3 n3 b0 b1 b2 b3 b4 vss band_bank
xb4 tap_out b0 b1 b2 b3 b4 vss band_bank
xb5 n5 b0 b1 b2 b3 b4 vss band_bank
xb6 n6 b0 b1 b2 b3 b4 vss band_bank
xb7 n7 b0 b1 b2 b3 b4 vss band_bank


.ends ring_nsd
