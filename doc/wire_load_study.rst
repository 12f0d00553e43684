.. written by pllsim/study.py (make wire-study); do not edit

Wire-load study
===============

Nothing analog is drawn yet, so this study stands where an extracted layout would. Every local net of the schematics carries one capacitor of cwire, 0.15 fF at the three CI corners. Here every bench of the sign-off configuration ran again at tt, ss and ff with cwire at 0.30 fF (`make wire-study`, runs in build/wire_study), and each row is set beside its figure from the clean-clone CI run of commit 57601f5, whose circuits and benches the study's commit shares. Figures come from the schematic netlists, except the model bench's rows (bandwidth, phase margin, lock time, jitter and the seed rows), which come from the behavioural model fitted at the same corner and wire load by the same bench. Jitter is an estimate.

A margin is the distance from the figure to the limit, in the row's unit and as a share of the limit, and is negative for a miss. Rows with two limits give both. A row that is a pass/fail flag or an exact count shows met or missed. The whole-transistor run (loop_full) has no rows of its own and is held to the loop bench's rows of the same figures.

.. csv-table::
   :header: "Row", "Limit", "Corner", "0.15 fF", "Margin", "0.30 fF", "Margin"

   "band_margin", "≥ 5 %", "tt", "11.54", "6.54 (+131%)", "11.33", "6.328 (+127%)"
   "band_margin", "≥ 5 %", "ss", "13.61", "8.606 (+172%)", "13.44", "8.437 (+169%)"
   "band_margin", "≥ 5 %", "ff", "15.86", "10.86 (+217%)", "15.62", "10.62 (+212%)"
   "band_overlap", "≥ 5 %", "tt", "41.35", "36.35 (+727%)", "41.31", "36.31 (+726%)"
   "band_overlap", "≥ 5 %", "ss", "36.72", "31.72 (+634%)", "36.69", "31.69 (+634%)"
   "band_overlap", "≥ 5 %", "ff", "43.78", "38.78 (+776%)", "43.73", "38.73 (+775%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "tt", "1.306", "0.00555 (+0.4%)", "1.306", "0.00568 (+0.4%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "ss", "", "", "1.331", "0.03051 (+2.3%)"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "ff", "", "", "1.304", "0.00448 (+0.3%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "tt", "6.139", "2.139 (+53%) / 3.861 (+39%)", "6.39", "2.39 (+60%) / 3.61 (+36%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "ss", "9.653", "5.653 (+141%) / 0.3469 (+3.5%)", "9.582", "5.582 (+140%) / 0.4179 (+4.2%)"
   "bandwidth", "≥ 4, ≤ 10 MHz", "ff", "5.733", "1.733 (+43%) / 4.267 (+43%)", "5.691", "1.691 (+42%) / 4.309 (+43%)"
   "phase_margin", "≥ 50 deg", "tt", "59.93", "9.925 (+20%)", "59.8", "9.802 (+20%)"
   "phase_margin", "≥ 50 deg", "ss", "51.93", "1.933 (+3.9%)", "52.08", "2.084 (+4.2%)"
   "phase_margin", "≥ 50 deg", "ff", "57.52", "7.517 (+15%)", "57.46", "7.461 (+15%)"
   "lock_time", "≤ 5 us", "tt", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "ss", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "lock_time", "≤ 5 us", "ff", "3.107", "1.893 (+38%)", "3.107", "1.893 (+38%)"
   "jitter", "≤ 4 ps at tt", "tt", "1.468", "2.532 (+63%)", "1.438", "2.562 (+64%)"
   "lock_typical", "≤ 10 ps at tt", "tt", "0.427", "9.573 (+96%)", "0.7066", "9.293 (+93%)"
   "lock_typical", "≤ 10 ps at tt", "ss", "", "", "2.304", "7.696 (+77%)"
   "lock_typical", "≤ 10 ps at tt", "ff", "", "", "2.241", "7.759 (+78%)"
   "lock_typical (loop_full)", "≤ 10 ps at tt", "tt", "1.27", "8.73 (+87%)", "0.8559", "9.144 (+91%)"
   "lock_typical (loop_full)", "≤ 10 ps at tt", "ss", "0.6161", "9.384 (+94%)", "0.6177", "9.382 (+94%)"
   "lock_typical (loop_full)", "≤ 10 ps at tt", "ff", "1.437", "8.563 (+86%)", "2.229", "7.771 (+78%)"
   "lock", "≤ 10 ps", "tt", "0.427", "9.573 (+96%)", "0.7066", "9.293 (+93%)"
   "lock", "≤ 10 ps", "ss", "1.928", "8.072 (+81%)", "2.304", "7.696 (+77%)"
   "lock", "≤ 10 ps", "ff", "3.1", "6.9 (+69%)", "2.241", "7.759 (+78%)"
   "lock (loop_full)", "≤ 10 ps", "tt", "1.27", "8.73 (+87%)", "0.8559", "9.144 (+91%)"
   "lock (loop_full)", "≤ 10 ps", "ss", "0.6161", "9.384 (+94%)", "0.6177", "9.382 (+94%)"
   "lock (loop_full)", "≤ 10 ps", "ff", "1.437", "8.563 (+86%)", "2.229", "7.771 (+78%)"
   "lock_frequency", "≤ 100 ppm", "tt", "9.476", "90.52 (+91%)", "1.356", "98.64 (+99%)"
   "lock_frequency", "≤ 100 ppm", "ss", "15.98", "84.02 (+84%)", "4.891", "95.11 (+95%)"
   "lock_frequency", "≤ 100 ppm", "ff", "23.59", "76.41 (+76%)", "31.35", "68.65 (+69%)"
   "lock_frequency (loop_full)", "≤ 100 ppm", "tt", "8.817", "91.18 (+91%)", "6.803", "93.2 (+93%)"
   "lock_frequency (loop_full)", "≤ 100 ppm", "ss", "9.256", "90.74 (+91%)", "9.775", "90.22 (+90%)"
   "lock_frequency (loop_full)", "≤ 100 ppm", "ff", "1.775", "98.22 (+98%)", "4.084", "95.92 (+96%)"
   "model_agreement", "≤ 20 %", "tt", "3.168", "16.83 (+84%)", "4.277", "15.72 (+79%)"
   "model_agreement", "≤ 20 %", "ss", "2.845", "17.15 (+86%)", "2.965", "17.04 (+85%)"
   "model_agreement", "≤ 20 %", "ff", "6.904", "13.1 (+65%)", "9.029", "10.97 (+55%)"
   "spur", "≤ -33 dBc at ss", "tt", "", "", "-95.46", "62.46 (+189%)"
   "spur", "≤ -33 dBc at ss", "ss", "-88.66", "55.66 (+169%)", "-87.91", "54.91 (+166%)"
   "spur", "≤ -33 dBc at ss", "ff", "", "", "-86.47", "53.47 (+162%)"
   "spur (loop_full)", "≤ -33 dBc at ss", "tt", "-91.84", "58.84 (+178%)", "-91.67", "58.67 (+178%)"
   "spur (loop_full)", "≤ -33 dBc at ss", "ss", "-86.77", "53.77 (+163%)", "-86.14", "53.14 (+161%)"
   "spur (loop_full)", "≤ -33 dBc at ss", "ff", "-91.25", "58.25 (+177%)", "-91.66", "58.66 (+178%)"
   "power", "≤ 20 mW at tt", "tt", "3.741", "16.26 (+81%)", "3.749", "16.25 (+81%)"
   "power", "≤ 20 mW at tt", "ss", "", "", "2.424", "17.58 (+88%)"
   "power", "≤ 20 mW at tt", "ff", "", "", "5.603", "14.4 (+72%)"
   "power (loop_full)", "≤ 20 mW at tt", "tt", "3.741", "16.26 (+81%)", "3.749", "16.25 (+81%)"
   "power (loop_full)", "≤ 20 mW at tt", "ss", "2.418", "17.58 (+88%)", "2.424", "17.58 (+88%)"
   "power (loop_full)", "≤ 20 mW at tt", "ff", "5.591", "14.41 (+72%)", "5.603", "14.4 (+72%)"
   "duty_low", "≥ 45 %", "tt", "49", "3.997 (+8.9%)", "48.98", "3.979 (+8.8%)"
   "duty_low", "≥ 45 %", "ss", "49.02", "4.017 (+8.9%)", "48.94", "3.944 (+8.8%)"
   "duty_low", "≥ 45 %", "ff", "49.17", "4.173 (+9.3%)", "49.2", "4.201 (+9.3%)"
   "duty_high", "≤ 55 %", "tt", "51.3", "3.7 (+6.7%)", "51.32", "3.677 (+6.7%)"
   "duty_high", "≤ 55 %", "ss", "51.54", "3.457 (+6.3%)", "51.54", "3.456 (+6.3%)"
   "duty_high", "≤ 55 %", "ff", "51.44", "3.558 (+6.5%)", "51.47", "3.525 (+6.4%)"
   "setup_slack_slow", "≥ 0 ns at tt", "tt", "", "", "no run", ""
   "setup_slack_slow", "≥ 0 ns at tt", "ss", "", "", "no run", ""
   "setup_slack_slow", "≥ 0 ns at tt", "ff", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "tt", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "ss", "", "", "no run", ""
   "hold_slack_slow", "≥ 0 ns at tt", "ff", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "tt", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "ss", "", "", "no run", ""
   "setup_slack_fast", "≥ 0 ns at tt", "ff", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "tt", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "ss", "", "", "no run", ""
   "hold_slack_fast", "≥ 0 ns at tt", "ff", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "tt", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "ss", "", "", "no run", ""
   "flow_derate", "≥ 5 % at tt", "ff", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "tt", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "ss", "", "", "no run", ""
   "route_violations", "≤ 0 at tt", "ff", "", "", "no run", ""
   "static_offset", "≤ 3 ps", "tt", "0.8245", "2.176 (+73%)", "1.038", "1.962 (+65%)"
   "static_offset", "≤ 3 ps", "ss", "1.683", "1.317 (+44%)", "2.123", "0.8774 (+29%)"
   "static_offset", "≤ 3 ps", "ff", "3.509", "-0.5089 (-17%)", "3.231", "-0.231 (-7.7%)"
   "offset_seed_margin", "≥ 5 ps", "tt", "-1.583", "-6.583 (-132%)", "-3.286", "-8.286 (-166%)"
   "offset_seed_margin", "≥ 5 ps", "ss", "7.755", "2.755 (+55%)", "2.748", "-2.252 (-45%)"
   "offset_seed_margin", "≥ 5 ps", "ff", "-29.56", "-34.56 (-691%)", "-30.03", "-35.03 (-701%)"
   "ring_mode", "≥ 1", "tt", "1", "met", "1", "met"
   "ring_mode", "≥ 1", "ss", "1", "met", "1", "met"
   "ring_mode", "≥ 1", "ff", "1", "met", "1", "met"
   "divider_fast", "exactly 16", "tt", "16", "met", "16", "met"
   "divider_fast", "exactly 16", "ss", "16", "met", "16", "met"
   "divider_fast", "exactly 16", "ff", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "tt", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "ss", "16", "met", "16", "met"
   "divider_slow", "exactly 16", "ff", "16", "met", "16", "met"
   "bias_start", "≥ 1", "tt", "1", "met", "1", "met"
   "bias_start", "≥ 1", "ss", "1", "met", "1", "met"
   "bias_start", "≥ 1", "ff", "1", "met", "1", "met"
   "pump_mismatch", "≤ 5 %", "tt", "2.042", "2.958 (+59%)", "2.042", "2.958 (+59%)"
   "pump_mismatch", "≤ 5 %", "ss", "4.034", "0.9663 (+19%)", "4.034", "0.9663 (+19%)"
   "pump_mismatch", "≤ 5 %", "ff", "1.844", "3.156 (+63%)", "1.844", "3.156 (+63%)"
   "preset_settle", "≤ 0.2 %", "tt", "0.001448", "0.1986 (+99%)", "0.001448", "0.1986 (+99%)"
   "preset_settle", "≤ 0.2 %", "ss", "0.06545", "0.1345 (+67%)", "0.06546", "0.1345 (+67%)"
   "preset_settle", "≤ 0.2 %", "ff", "3.8e-05", "0.2 (+100%)", "3.8e-05", "0.2 (+100%)"
   "window_lead_10ps", "≥ 1", "tt", "1", "met", "1", "met"
   "window_lead_10ps", "≥ 1", "ss", "1", "met", "1", "met"
   "window_lead_10ps", "≥ 1", "ff", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "tt", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "ss", "1", "met", "1", "met"
   "window_lead_50ps", "≥ 1", "ff", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "tt", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "ss", "1", "met", "1", "met"
   "window_lag_10ps", "≥ 1", "ff", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "tt", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "ss", "1", "met", "1", "met"
   "window_lag_50ps", "≥ 1", "ff", "1", "met", "1", "met"
   "lock_flag", "≥ 0.9", "tt", "0.9463", "0.04632 (+5.1%)", "0.9365", "0.03646 (+4.1%)"
   "lock_flag", "≥ 0.9", "ss", "0.9448", "0.04476 (+5.0%)", "0.9342", "0.03415 (+3.8%)"
   "lock_flag", "≥ 0.9", "ff", "0.9471", "0.04706 (+5.2%)", "0.9367", "0.03668 (+4.1%)"
   "lock_flag (loop_full)", "≥ 0.9", "tt", "0.9478", "0.04785 (+5.3%)", "0.937", "0.03703 (+4.1%)"
   "lock_flag (loop_full)", "≥ 0.9", "ss", "0.9451", "0.04507 (+5.0%)", "0.9348", "0.03483 (+3.9%)"
   "lock_flag (loop_full)", "≥ 0.9", "ff", "0.9507", "0.05072 (+5.6%)", "0.94", "0.03999 (+4.4%)"
   "divide_count", "exactly 16", "tt", "16", "met", "16", "met"
   "divide_count", "exactly 16", "ss", "16", "met", "16", "met"
   "divide_count", "exactly 16", "ff", "16", "met", "16", "met"
   "divide_count (loop_full)", "exactly 16", "tt", "16", "met", "16", "met"
   "divide_count (loop_full)", "exactly 16", "ss", "16", "met", "16", "met"
   "divide_count (loop_full)", "exactly 16", "ff", "16", "met", "16", "met"
   "correction_sign", "≥ 1", "tt", "1", "met", "1", "met"
   "correction_sign", "≥ 1", "ss", "1", "met", "1", "met"
   "correction_sign", "≥ 1", "ff", "1", "met", "1", "met"
   "bandwidth_seeds_low", "≥ 4 MHz", "tt", "1.837", "-2.163 (-54%)", "1.896", "-2.104 (-53%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "ss", "3.941", "-0.05925 (-1.5%)", "3.906", "-0.0942 (-2.4%)"
   "bandwidth_seeds_low", "≥ 4 MHz", "ff", "1.502", "-2.498 (-62%)", "1.495", "-2.505 (-63%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "tt", "13.09", "-3.087 (-31%)", "13.41", "-3.413 (-34%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "ss", "13.88", "-3.878 (-39%)", "13.79", "-3.794 (-38%)"
   "bandwidth_seeds_high", "≤ 10 MHz", "ff", "16.07", "-6.074 (-61%)", "15.95", "-5.954 (-60%)"
   "phase_margin_seeds", "≥ 50 deg", "tt", "47.64", "-2.364 (-4.7%)", "48.35", "-1.655 (-3.3%)"
   "phase_margin_seeds", "≥ 50 deg", "ss", "42.65", "-7.346 (-15%)", "42.84", "-7.162 (-14%)"
   "phase_margin_seeds", "≥ 50 deg", "ff", "31.35", "-18.65 (-37%)", "31.24", "-18.76 (-38%)"

Misses at 0.30 fF
-----------------

- static_offset at ff (offset): 3.231 ps
- offset_seed_margin at tt (offset): -3.286 ps
- offset_seed_margin at ss (offset): 2.748 ps
- offset_seed_margin at ff (offset): -30.03 ps
- bandwidth_seeds_low at tt (model): 1.896 MHz
- bandwidth_seeds_low at ss (model): 3.906 MHz
- bandwidth_seeds_low at ff (model): 1.495 MHz
- bandwidth_seeds_high at tt (model): 13.41 MHz
- bandwidth_seeds_high at ss (model): 13.79 MHz
- bandwidth_seeds_high at ff (model): 15.95 MHz
- phase_margin_seeds at tt (model): 48.35 deg
- phase_margin_seeds at ss (model): 42.84 deg
- phase_margin_seeds at ff (model): 31.24 deg

Benches not run
---------------

- logic: an RTL simulation that no wire load bears on.

Runs
----

Each run is one `signoff sim` of one bench at one corner, at the commit 866e02c. CPU is the user and system time of that command and its simulators, 30,864 s in all.

.. csv-table::
   :header: "Bench", "Case", "Commit", "Exit", "Wall (s)", "CPU (s)"

   "bias", "tt", "866e02c", "0", "90", "86"
   "bias", "ss", "866e02c", "0", "96", "90"
   "bias", "ff", "866e02c", "0", "104", "93"
   "buffer", "tt", "866e02c", "0", "652", "579"
   "buffer", "ss", "866e02c", "0", "602", "563"
   "buffer", "ff", "866e02c", "0", "597", "573"
   "cp", "tt", "866e02c", "0", "7", "6"
   "cp", "ss", "866e02c", "0", "6", "5"
   "cp", "ff", "866e02c", "0", "10", "8"
   "divider", "tt", "866e02c", "0", "56", "55"
   "divider", "ss", "866e02c", "0", "163", "153"
   "divider", "ff", "866e02c", "0", "93", "89"
   "lock_window", "tt", "866e02c", "0", "119", "118"
   "lock_window", "ss", "866e02c", "0", "137", "135"
   "lock_window", "ff", "866e02c", "0", "124", "123"
   "loop", "tt", "866e02c", "0", "2,778", "2,451"
   "loop", "ss", "866e02c", "0", "2,755", "2,425"
   "loop", "ff", "866e02c", "0", "2,868", "2,539"
   "loop_full", "tt", "866e02c", "0", "3,597", "3,215"
   "loop_full", "ss", "866e02c", "0", "3,423", "3,067"
   "loop_full", "ff", "866e02c", "0", "3,553", "3,219"
   "model", "tt", "866e02c", "1, a row missed", "1,166", "1,089"
   "model", "ss", "866e02c", "1, a row missed", "677", "604"
   "model", "ff", "866e02c", "1, a row missed", "768", "694"
   "offset", "tt", "866e02c", "1, a row missed", "1,057", "1,644"
   "offset", "ss", "866e02c", "1, a row missed", "1,162", "1,646"
   "offset", "ff", "866e02c", "1, a row missed", "1,132", "1,799"
   "preset", "tt", "866e02c", "0", "204", "203"
   "preset", "ss", "866e02c", "0", "217", "215"
   "preset", "ff", "866e02c", "0", "231", "227"
   "ring", "tt", "866e02c", "0", "1,048", "985"
   "ring", "ss", "866e02c", "0", "1,224", "1,123"
   "ring", "ff", "866e02c", "0", "1,135", "1,041"
