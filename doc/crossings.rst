.. written by pllsim/study.py (make crossings); do not edit

Corner crossings
================

The CI corners pair slow devices with the hot end and low supply, and fast devices with the cold end and high supply. The crossings below are the other ends that the specification's ranges allow, run outside CI with each block's shortest bench, the offset bench and the model bench (`make crossings`, runs in build/crossings). Each is set beside its CI corner from the clean-clone CI run of commit ae026e8. Its figures are of commit ae026e8, before the filter resistor trim, and doc/notes/yield.md gives the model bench at the crossings for the present design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - CI corner
   * - cold
     - ss at 0.665 V and -40 °C
     - ss
   * - hot
     - ff at 0.665 V and 125 °C
     - ff
   * - passive_low
     - ss devices with rscale and cscale at 0.8
     - ss
   * - passive_high
     - ff devices with rscale and cscale at 1.2
     - ff

Figures come from the schematic netlists, except the model bench's rows, which come from the behavioural model fitted at the crossing by the same bench. A margin is the distance from the figure to the limit, in the row's unit and as a share of the limit, negative for a miss. A row that holds at named corners only is judged at a crossing of those corners.

.. csv-table::
   :header: "Row", "Limit", "Crossing", "CI corner", "Margin", "Crossing", "Margin"

   "band_margin", "≥ 5 %", "cold", "13.61", "8.606 (+172%)", "17.36", "12.36 (+247%)"
   "band_margin", "≥ 5 %", "hot", "15.86", "10.86 (+217%)", "8.151", "3.151 (+63%)"
   "band_margin", "≥ 5 %", "passive_low", "13.61", "8.606 (+172%)", "9.333", "4.333 (+87%)"
   "band_margin", "≥ 5 %", "passive_high", "15.86", "10.86 (+217%)", "13.82", "8.82 (+176%)"
   "band_overlap", "≥ 5 %", "cold", "36.72", "31.72 (+634%)", "41.45", "36.45 (+729%)"
   "band_overlap", "≥ 5 %", "hot", "43.78", "38.78 (+776%)", "36.02", "31.02 (+620%)"
   "band_overlap", "≥ 5 %", "passive_low", "36.72", "31.72 (+634%)", "36.91", "31.91 (+638%)"
   "band_overlap", "≥ 5 %", "passive_high", "43.78", "38.78 (+776%)", "43.78", "38.78 (+776%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "cold", "", "", "1.205", "-0.09489 (-7.3%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "hot", "", "", "1.343", "0.04253 (+3.3%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "passive_low", "", "", "1.321", "0.02105 (+1.6%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "passive_high", "", "", "1.316", "0.01634 (+1.3%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "cold", "9.467", "5.467 (+137%) / 0.5331 (+5.3%)", "failed (exit 1)", ""
   "bandwidth", "≥ 4, ≤ 10 MHz", "hot", "5.551", "1.551 (+39%) / 4.449 (+44%)", "7.141", "3.141 (+79%) / 2.859 (+29%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "passive_low", "9.467", "5.467 (+137%) / 0.5331 (+5.3%)", "7.705", "3.705 (+93%) / 2.295 (+23%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "passive_high", "5.551", "1.551 (+39%) / 4.449 (+44%)", "4.903", "0.9031 (+23%) / 5.097 (+51%)"
   "phase_margin", "≥ 50 deg", "cold", "60.77", "10.77 (+22%)", "failed (exit 1)", ""
   "phase_margin", "≥ 50 deg", "hot", "58.38", "8.382 (+17%)", "60.85", "10.85 (+22%)"
   "phase_margin", "≥ 50 deg", "passive_low", "60.77", "10.77 (+22%)", "61.31", "11.31 (+23%)"
   "phase_margin", "≥ 50 deg", "passive_high", "58.38", "8.382 (+17%)", "64.67", "14.67 (+29%)"
   "lock_time", "≤ 5 us", "cold", "3.107", "1.893 (+38%)", "failed (exit 1)", ""
   "lock_time", "≤ 5 us", "hot", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "passive_low", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "passive_high", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "jitter", "≤ 4 ps at tt", "cold", "", "", "failed (exit 1)", ""
   "duty_low", "≥ 45 %", "cold", "49.02", "4.017 (+8.9%)", "49.99", "4.986 (+11%)"
   "duty_low", "≥ 45 %", "hot", "49.17", "4.173 (+9.3%)", "48.92", "3.92 (+8.7%)"
   "duty_low", "≥ 45 %", "passive_low", "49.02", "4.017 (+8.9%)", "48.39", "3.39 (+7.5%)"
   "duty_low", "≥ 45 %", "passive_high", "49.17", "4.173 (+9.3%)", "49.25", "4.25 (+9.4%)"
   "duty_high", "≤ 55 %", "cold", "51.54", "3.457 (+6.3%)", "51.97", "3.031 (+5.5%)"
   "duty_high", "≤ 55 %", "hot", "51.44", "3.558 (+6.5%)", "51.54", "3.463 (+6.3%)"
   "duty_high", "≤ 55 %", "passive_low", "51.54", "3.457 (+6.3%)", "51.39", "3.61 (+6.6%)"
   "duty_high", "≤ 55 %", "passive_high", "51.44", "3.558 (+6.5%)", "51.2", "3.802 (+6.9%)"
   "setup_slack_slow", "≥ 0 ns at tt", "cold", "", "", "no run", ""
   "setup_slack_slow", "≥ 0 ns at tt", "hot", "", "", "no run", ""
   "setup_slack_slow", "≥ 0 ns at tt", "passive_low", "", "", "no run", ""
   "setup_slack_slow", "≥ 0 ns at tt", "passive_high", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "cold", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "hot", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "passive_low", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "passive_high", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "cold", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "hot", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "passive_low", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "passive_high", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "cold", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "hot", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "passive_low", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "passive_high", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "cold", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "hot", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "passive_low", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "passive_high", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "cold", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "hot", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "passive_low", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "passive_high", "", "", "no run", ""
   "static_offset", "≤ 3 ps", "cold", "0.8956", "2.104 (+70%)", "1.424", "1.576 (+53%)"
   "static_offset", "≤ 3 ps", "hot", "0.3938", "2.606 (+87%)", "0.5872", "2.413 (+80%)"
   "static_offset", "≤ 3 ps", "passive_low", "0.8956", "2.104 (+70%)", "0.9387", "2.061 (+69%)"
   "static_offset", "≤ 3 ps", "passive_high", "0.3938", "2.606 (+87%)", "1.592", "1.408 (+47%)"
   "offset_seed_margin", "≥ 5 ps", "cold", "33.05", "28.05 (+561%)", "18.59", "13.59 (+272%)"
   "offset_seed_margin", "≥ 5 ps", "hot", "27.94", "22.94 (+459%)", "36.15", "31.15 (+623%)"
   "offset_seed_margin", "≥ 5 ps", "passive_low", "33.05", "28.05 (+561%)", "39.23", "34.23 (+685%)"
   "offset_seed_margin", "≥ 5 ps", "passive_high", "27.94", "22.94 (+459%)", "25.62", "20.62 (+412%)"
   "ring_mode", "≥ 1", "cold", "1", "met", "1", "met"
   "ring_mode", "≥ 1", "hot", "1", "met", "1", "met"
   "ring_mode", "≥ 1", "passive_low", "1", "met", "1", "met"
   "ring_mode", "≥ 1", "passive_high", "1", "met", "1", "met"
   "divider_fast", "exactly 16", "cold", "16", "met", "16", "met"
   "divider_fast", "exactly 16", "hot", "16", "met", "16", "met"
   "divider_fast", "exactly 16", "passive_low", "16", "met", "16", "met"
   "divider_fast", "exactly 16", "passive_high", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "cold", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "hot", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "passive_low", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "passive_high", "16", "met", "16", "met"
   "bias_start", "≥ 1", "cold", "1", "met", "1", "met"
   "bias_start", "≥ 1", "hot", "1", "met", "1", "met"
   "bias_start", "≥ 1", "passive_low", "1", "met", "1", "met"
   "bias_start", "≥ 1", "passive_high", "1", "met", "1", "met"
   "pump_mismatch", "≤ 5 %", "cold", "4.535", "0.4646 (+9.3%)", "0.4778", "4.522 (+90%)"
   "pump_mismatch", "≤ 5 %", "hot", "0.9307", "4.069 (+81%)", "4.478", "0.5216 (+10%)"
   "pump_mismatch", "≤ 5 %", "passive_low", "4.535", "0.4646 (+9.3%)", "7.797", "-2.797 (-56%)"
   "pump_mismatch", "≤ 5 %", "passive_high", "0.9307", "4.069 (+81%)", "0.9404", "4.06 (+81%)"
   "pump_current_spread", "≤ 20 %", "cold", "4.828", "15.17 (+76%)", "8.772", "11.23 (+56%)"
   "pump_current_spread", "≤ 20 %", "hot", "8.773", "11.23 (+56%)", "4.813", "15.19 (+76%)"
   "pump_current_spread", "≤ 20 %", "passive_low", "4.828", "15.17 (+76%)", "4.571", "15.43 (+77%)"
   "pump_current_spread", "≤ 20 %", "passive_high", "8.773", "11.23 (+56%)", "9.036", "10.96 (+55%)"
   "pump_ratio_spread", "≤ 10 %", "cold", "3.893", "6.107 (+61%)", "7.225", "2.775 (+28%)"
   "pump_ratio_spread", "≤ 10 %", "hot", "7.193", "2.807 (+28%)", "3.901", "6.099 (+61%)"
   "pump_ratio_spread", "≤ 10 %", "passive_low", "3.893", "6.107 (+61%)", "3.609", "6.391 (+64%)"
   "pump_ratio_spread", "≤ 10 %", "passive_high", "7.193", "2.807 (+28%)", "7.413", "2.587 (+26%)"
   "preset_settle", "≤ 0.2 %", "cold", "0.05616", "0.1438 (+72%)", "0.07079", "0.1292 (+65%)"
   "preset_settle", "≤ 0.2 %", "hot", "3.7e-05", "0.2 (+100%)", "3e-05", "0.2 (+100%)"
   "preset_settle", "≤ 0.2 %", "passive_low", "0.05616", "0.1438 (+72%)", "7.2e-05", "0.1999 (+100%)"
   "preset_settle", "≤ 0.2 %", "passive_high", "3.7e-05", "0.2 (+100%)", "0.01115", "0.1888 (+94%)"
   "window_lead_10ps", "≥ 1", "cold", "1", "met", "1", "met"
   "window_lead_10ps", "≥ 1", "hot", "1", "met", "1", "met"
   "window_lead_10ps", "≥ 1", "passive_low", "1", "met", "1", "met"
   "window_lead_10ps", "≥ 1", "passive_high", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "cold", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "hot", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "passive_low", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "passive_high", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "cold", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "hot", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "passive_low", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "passive_high", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "cold", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "hot", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "passive_low", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "passive_high", "1", "met", "1", "met"
   "model_lock", "≥ 1", "cold", "1", "met", "failed (exit 1)", ""
   "model_lock", "≥ 1", "hot", "1", "met", "1", "met"
   "model_lock", "≥ 1", "passive_low", "1", "met", "1", "met"
   "model_lock", "≥ 1", "passive_high", "1", "met", "1", "met"
   "bandwidth_seeds_low", "≥ 4 MHz", "cold", "8.925", "4.925 (+123%)", "failed (exit 1)", ""
   "bandwidth_seeds_low", "≥ 4 MHz", "hot", "5.216", "1.216 (+30%)", "6.704", "2.704 (+68%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "passive_low", "8.925", "4.925 (+123%)", "7.246", "3.246 (+81%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "passive_high", "5.216", "1.216 (+30%)", "4.51", "0.5098 (+13%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "cold", "11.04", "-1.036 (-10%)", "failed (exit 1)", ""
   "bandwidth_seeds_high", "≤ 10 MHz", "hot", "7.082", "2.918 (+29%)", "8.25", "1.75 (+17%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "passive_low", "11.04", "-1.036 (-10%)", "8.939", "1.061 (+11%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "passive_high", "7.082", "2.918 (+29%)", "6.545", "3.455 (+35%)"
   "phase_margin_seeds", "≥ 50 deg", "cold", "58.78", "8.776 (+18%)", "failed (exit 1)", ""
   "phase_margin_seeds", "≥ 50 deg", "hot", "57.55", "7.546 (+15%)", "60.37", "10.37 (+21%)"
   "phase_margin_seeds", "≥ 50 deg", "passive_low", "58.78", "8.776 (+18%)", "60.95", "10.95 (+22%)"
   "phase_margin_seeds", "≥ 50 deg", "passive_high", "57.55", "7.546 (+15%)", "63.83", "13.83 (+28%)"

Misses at the crossings
-----------------------

- pump_mismatch at passive_low (cp): 7.797 %

Benches not run at the crossings
--------------------------------

- loop (lock_typical, lock, lock_frequency, model_agreement, spur, power, lock_flag, divide_count, correction_sign): the whole PLL, not a block's bench; lock, bandwidth and phase margin at the crossings come from the model bench, which fits the ring, pump and filter at the crossing.
- loop_full (no rows): the whole PLL on transistors for 600 ns, outside CI and not a block's bench.
- logic (logic_bench, logic_cases, logic_reset): an RTL simulation that no corner bears on.

Runs
----

Each run is one `signoff sim` of one bench at one crossing, at the commit that the table names for each (6f4e04e-dirty, ae026e8, ae026e8-dirty). CPU is the user and system time of that command and its simulators, 15,982 s in all.

.. csv-table::
   :header: "Bench", "Case", "Commit", "Exit", "Wall (s)", "CPU (s)"

   "bias", "cold", "6f4e04e-dirty", "0", "122", "122"
   "bias", "hot", "6f4e04e-dirty", "0", "123", "123"
   "bias", "passive_low", "6f4e04e-dirty", "0", "140", "141"
   "bias", "passive_high", "6f4e04e-dirty", "0", "146", "147"
   "buffer", "cold", "6f4e04e-dirty", "0", "262", "240"
   "buffer", "hot", "6f4e04e-dirty", "0", "248", "230"
   "buffer", "passive_low", "6f4e04e-dirty", "0", "244", "228"
   "buffer", "passive_high", "6f4e04e-dirty", "0", "252", "238"
   "cp", "cold", "6f4e04e-dirty", "0", "115", "115"
   "cp", "hot", "6f4e04e-dirty", "0", "30", "30"
   "cp", "passive_low", "6f4e04e-dirty", "1, a row missed", "23", "23"
   "cp", "passive_high", "6f4e04e-dirty", "0", "50", "50"
   "divider", "cold", "6f4e04e-dirty", "0", "60", "60"
   "divider", "hot", "6f4e04e-dirty", "0", "33", "33"
   "divider", "passive_low", "6f4e04e-dirty", "0", "59", "60"
   "divider", "passive_high", "6f4e04e-dirty", "0", "34", "35"
   "lock_window", "cold", "6f4e04e-dirty", "0", "288", "283"
   "lock_window", "hot", "6f4e04e-dirty", "0", "288", "284"
   "lock_window", "passive_low", "6f4e04e-dirty", "0", "286", "283"
   "lock_window", "passive_high", "6f4e04e-dirty", "0", "286", "286"
   "model", "cold", "ae026e8", "1: Not a sign-off. Schematic of ffnsd_stage, nsd_stage, band_bank, tspc_div2, bias and 8 more; runs in build/crossings/model-cold/run/spec", "198", "198"
   "model", "hot", "ae026e8", "1, a row missed", "461", "408"
   "model", "passive_low", "ae026e8", "1, a row missed", "439", "402"
   "model", "passive_high", "ae026e8", "1, a row missed", "455", "414"
   "offset", "cold", "ae026e8", "0", "1,764", "2,581"
   "offset", "hot", "ae026e8", "0", "1,325", "2,239"
   "offset", "passive_low", "ae026e8", "0", "1,486", "2,105"
   "offset", "passive_high", "ae026e8-dirty", "0", "1,486", "2,490"
   "preset", "cold", "6f4e04e-dirty", "0", "104", "99"
   "preset", "hot", "6f4e04e-dirty", "0", "106", "101"
   "preset", "passive_low", "6f4e04e-dirty", "0", "104", "97"
   "preset", "passive_high", "6f4e04e-dirty", "0", "101", "96"
   "ring", "cold", "ae026e8-dirty", "0", "512", "462"
   "ring", "hot", "ae026e8-dirty", "0", "505", "462"
   "ring", "passive_low", "6f4e04e-dirty", "0", "451", "412"
   "ring", "passive_high", "6f4e04e-dirty", "0", "444", "406"
