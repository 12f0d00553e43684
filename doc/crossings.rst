.. written by pllsim/study.py (make crossings); do not edit

Corner crossings
================

The CI corners pair slow devices with the hot end and low supply, and fast devices with the cold end and high supply. The crossings below are the other ends that the specification's ranges allow, run outside CI with each block's shortest bench and with the model bench (`make crossings`, runs in build/crossings). Each is set beside its CI corner from the clean-clone CI run of commit 0e6a7a0.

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
   "bandwidth", "≥ 4, ≤ 10 MHz", "cold", "8.989", "4.989 (+125%) / 1.011 (+10%)", "4.622", "0.6217 (+16%) / 5.378 (+54%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "hot", "5.131", "1.131 (+28%) / 4.869 (+49%)", "7.411", "3.411 (+85%) / 2.589 (+26%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "passive_low", "8.989", "4.989 (+125%) / 1.011 (+10%)", "7.38", "3.38 (+84%) / 2.62 (+26%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "passive_high", "5.131", "1.131 (+28%) / 4.869 (+49%)", "4.465", "0.4647 (+12%) / 5.535 (+55%)"
   "phase_margin", "≥ 50 deg", "cold", "61.34", "11.34 (+23%)", "64.66", "14.66 (+29%)"
   "phase_margin", "≥ 50 deg", "hot", "57.31", "7.308 (+15%)", "61.09", "11.09 (+22%)"
   "phase_margin", "≥ 50 deg", "passive_low", "61.34", "11.34 (+23%)", "61.06", "11.06 (+22%)"
   "phase_margin", "≥ 50 deg", "passive_high", "57.31", "7.308 (+15%)", "64.63", "14.63 (+29%)"
   "lock_time", "≤ 5 us", "cold", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "hot", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "passive_low", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "passive_high", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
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
   "pump_mismatch", "≤ 5 %", "cold", "4.034", "0.966 (+19%)", "0.8879", "4.112 (+82%)"
   "pump_mismatch", "≤ 5 %", "hot", "1.843", "3.157 (+63%)", "4.786", "0.2138 (+4.3%)"
   "pump_mismatch", "≤ 5 %", "passive_low", "4.034", "0.966 (+19%)", "5.218", "-0.2179 (-4.4%)"
   "pump_mismatch", "≤ 5 %", "passive_high", "1.843", "3.157 (+63%)", "1.928", "3.072 (+61%)"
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
   "bandwidth_seeds_low", "≥ 4 MHz", "cold", "3.398", "-0.6025 (-15%)", "0.8976", "-3.102 (-78%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "hot", "1.482", "-2.518 (-63%)", "3.215", "-0.7855 (-20%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "passive_low", "3.398", "-0.6025 (-15%)", "3.214", "-0.7856 (-20%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "passive_high", "1.482", "-2.518 (-63%)", "0.9936", "-3.006 (-75%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "cold", "14.47", "-4.47 (-45%)", "16.57", "-6.566 (-66%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "hot", "14.15", "-4.151 (-42%)", "12.78", "-2.778 (-28%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "passive_low", "14.47", "-4.47 (-45%)", "12.77", "-2.767 (-28%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "passive_high", "14.15", "-4.151 (-42%)", "13.57", "-3.575 (-36%)"
   "phase_margin_seeds", "≥ 50 deg", "cold", "53.91", "3.915 (+7.8%)", "37.02", "-12.98 (-26%)"
   "phase_margin_seeds", "≥ 50 deg", "hot", "28.68", "-21.32 (-43%)", "48.18", "-1.825 (-3.6%)"
   "phase_margin_seeds", "≥ 50 deg", "passive_low", "53.91", "3.915 (+7.8%)", "48.17", "-1.825 (-3.7%)"
   "phase_margin_seeds", "≥ 50 deg", "passive_high", "28.68", "-21.32 (-43%)", "39.75", "-10.25 (-21%)"

Misses at the crossings
-----------------------

- pump_mismatch at passive_low (cp): 5.218 %
- bandwidth_seeds_low at cold (model): 0.8976 MHz
- bandwidth_seeds_low at hot (model): 3.215 MHz
- bandwidth_seeds_low at passive_low (model): 3.214 MHz
- bandwidth_seeds_low at passive_high (model): 0.9936 MHz
- bandwidth_seeds_high at cold (model): 16.57 MHz
- bandwidth_seeds_high at hot (model): 12.78 MHz
- bandwidth_seeds_high at passive_low (model): 12.77 MHz
- bandwidth_seeds_high at passive_high (model): 13.57 MHz
- phase_margin_seeds at cold (model): 37.02 deg
- phase_margin_seeds at hot (model): 48.18 deg
- phase_margin_seeds at passive_low (model): 48.17 deg
- phase_margin_seeds at passive_high (model): 39.75 deg

Benches not run at the crossings
--------------------------------

- loop (lock_typical, lock, lock_frequency, model_agreement, spur, power, lock_flag, divide_count, correction_sign): the whole PLL, not a block's bench; lock, bandwidth and phase margin at the crossings come from the model bench, which fits the ring, pump and filter at the crossing.
- offset (static_offset, offset_seed_margin): ref_rx, PFD and pump together over 20 seeds, not a block's shortest bench; the pump's (cp) and the PFD's (lock_window) shortest benches run there.
- loop_full (no rows): the whole PLL on transistors for 600 ns, outside CI and not a block's bench.
- logic (logic_bench, logic_cases, logic_reset): an RTL simulation that no corner bears on.

Runs
----

Each run is one `signoff sim` of one bench at one crossing, at the commit that the table names for each (0ddc7b2, 687f965, 866e02c, 948b627, b76b746, d3a8021). CPU is the user and system time of that command and its simulators, 11,048 s in all.

.. csv-table::
   :header: "Bench", "Case", "Commit", "Exit", "Wall (s)", "CPU (s)"

   "bias", "cold", "866e02c", "0", "120", "85"
   "bias", "hot", "866e02c", "0", "125", "91"
   "bias", "passive_low", "866e02c", "0", "115", "85"
   "bias", "passive_high", "866e02c", "0", "101", "89"
   "buffer", "cold", "866e02c", "0", "660", "571"
   "buffer", "hot", "866e02c", "0", "693", "580"
   "buffer", "passive_low", "866e02c", "0", "659", "563"
   "buffer", "passive_high", "866e02c", "0", "730", "561"
   "cp", "cold", "d3a8021", "0", "8", "7"
   "cp", "hot", "d3a8021", "0", "6", "4"
   "cp", "passive_low", "d3a8021", "1, a row missed", "6", "5"
   "cp", "passive_high", "d3a8021", "0", "9", "6"
   "divider", "cold", "866e02c", "0", "184", "136"
   "divider", "hot", "866e02c", "0", "102", "81"
   "divider", "passive_low", "866e02c", "0", "190", "145"
   "divider", "passive_high", "866e02c", "0", "98", "80"
   "lock_window", "cold", "948b627", "0", "91", "90"
   "lock_window", "hot", "948b627", "0", "132", "129"
   "lock_window", "passive_low", "687f965", "0", "132", "128"
   "lock_window", "passive_high", "b76b746", "0", "138", "127"
   "model", "cold", "948b627", "1, a row missed", "671", "627"
   "model", "hot", "948b627", "1, a row missed", "698", "658"
   "model", "passive_low", "0ddc7b2", "1, a row missed", "639", "610"
   "model", "passive_high", "687f965", "1, a row missed", "692", "653"
   "preset", "cold", "948b627", "0", "221", "217"
   "preset", "hot", "0ddc7b2", "0", "235", "225"
   "preset", "passive_low", "687f965", "0", "239", "216"
   "preset", "passive_high", "d3a8021", "0", "225", "210"
   "ring", "cold", "866e02c", "0", "1,111", "1,025"
   "ring", "hot", "866e02c", "0", "1,116", "1,030"
   "ring", "passive_low", "866e02c", "0", "1,120", "1,037"
   "ring", "passive_high", "866e02c", "0", "1,162", "976"
