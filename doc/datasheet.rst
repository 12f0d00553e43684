.. written by pllsim/datasheet.py (make datasheet); do not edit

4.0 GHz FFNSD ring PLL
======================

This IP is the forwarded-clock PLL of a chiplet die-to-die link on the ASAP7 predictive FinFET models. It multiplies a 250 MHz reference by 16 in an integer-N charge-pump loop and drives a 4.0 GHz clock into 50 fF, from 0.7 V ±5% over -40 to 125 °C. The oscillator is a ring of seven feed-forward negative-skewed-delay (FFNSD) stages, with a 5-bit capacitor bank on every node for the band and vctrl tuning the feed-forward path. The control logic pll_ctrl brings the loop up from reset, picks the band, trims the pump current to the oscillator's gain and reports lock, and a small register bus reaches it.

Nothing analog is drawn yet, so the analog figures below come from schematic netlists or from the behavioural model, and the Source column of every table says which.

::

    ref_in ─► ref_rx ─► PFD ──► CP (+ unity-gain dummy buffer) ──► vctrl ──► FFNSD ring ──► out_buffer ─► clk_out, 50 fF
                         ▲   │                              filter │   ▲ band[4:0]   │
                         │   └► lock_window ► phase_ok  preset ────┘   │             ▼
                         └──────────────── div16 ◄── TSPC ÷2 ×4 ◄──────┼── buffer ◄── ring tap
                                             div4 │                    │
      bias (weak-inversion beta multiplier) ─► CP, amp                 │
                          pll_ctrl (SystemVerilog, on ref) ── band, icp[5:0], preset, pump_en

Pins
----

The IP is the analog top pll (spice/pll.spice) and the control logic pll_ctrl (rtl/pll_ctrl.sv). The pins below are those the integrating design connects.

.. csv-table::
   :header: "Pin", "Block", "Direction", "Width", "Function"

   "ref_in", "pll", "in", "1", "250 MHz reference, into ref_rx"
   "clk_out", "pll", "out", "1", "4.0 GHz clock into 50 fF"
   "vdd", "pll", "supply", "1", "0.7 V ±5%"
   "vss", "pll", "ground", "1", "ground"
   "clk_ref", "pll_ctrl", "in", "1", "250 MHz reference from ref_rx"
   "rst_n", "pll_ctrl", "in", "1", "asynchronous reset, active low"
   "bus_en, bus_we", "pll_ctrl", "in", "1", "register access in this cycle, and write rather than read"
   "bus_addr[2:0]", "pll_ctrl", "in", "3", "register address"
   "bus_wdata[15:0]", "pll_ctrl", "in", "16", "write data"
   "bus_rdata[15:0]", "pll_ctrl", "out", "16", "read data, registered, held until the next read"
   "locked", "pll_ctrl", "out", "1", "lock flag"
   "loss", "pll_ctrl", "out", "1", "sticky loss of lock, only after a lock"
   "cal_error", "pll_ctrl", "out", "1", "calibration failed or stopped, the loop stays parked at mid"
   "busy", "pll_ctrl", "out", "1", "calibration or acquisition in progress"

The signals below join the analog top to the logic inside the IP and are not brought out.

.. csv-table::
   :header: "Signal", "From", "To", "Width", "Function"

   "div4", "pll", "pll_ctrl", "1", "divider's div4 output"
   "phase_ok", "pll", "pll_ctrl", "1", "lock window output, taken through two flops"
   "band[4:0]", "pll_ctrl", "pll", "5", "capacitor bank code (a higher code is a slower ring)"
   "icp[5:0]", "pll_ctrl", "pll", "6", "pump code, 14 in the probe preset and the loop-gain step"
   "rstep[2:0]", "pll_ctrl", "pll", "3", "filter resistor step, R = 2.2 kΩ × 14 / (14 − rstep), 0 from reset through the loop-gain step"
   "bias_en", "pll_ctrl", "pll", "1", "bias on, from the first step after reset"
   "pump_en", "pll_ctrl", "pll", "1", "PFD and pump on, from acquisition"
   "force_up, force_dn", "pll_ctrl", "pll", "1", "pump forced up or down with the filter floating, never both"
   "hold_low, hold_mid, hold_high", "pll_ctrl", "pll", "1", "preset of vctrl and C1 to mid - 0.05 V, vdd/2, mid + 0.05 V"

Note that clk_ref is a pin of its own. The logic runs on the reference after ref_rx, but the analog top does not bring ref_rx's output out, so the reference must reach clk_ref as well as ref_in.

Registers
---------

The registers are 16 bits wide and sit on the reference clock. A write takes bus_en and bus_we high for one cycle with bus_addr and bus_wdata, and a read takes bus_en alone, after which bus_rdata holds the register until the next read. The bus answers from the third reference edge after rst_n rises. Addresses 6 and 7 read zero, and writes to read-only registers are ignored.

.. csv-table::
   :header: "Address", "Name", "Bits", "Access"

   "0", "CONTROL", "0 restart (write 1, reads 0), 1 manual", "read, write"
   "1", "MANUAL", "4:0 band, 7:5 resistor step, 13:8 pump code", "read, write"
   "2", "STATUS", "0 locked, 1 loss (write 1 to clear), 2 cal_error, 3 busy, 4 ref_fault, 11:8 sequencer step", "read"
   "3", "TRIM", "4:0 band, 7:5 resistor step, 13:8 pump code, as driven", "read"
   "4", "GAIN_LOW", "11:0 count at mid − 0.05 V over 64 cycles", "read"
   "5", "GAIN_HIGH", "11:0 count at mid + 0.05 V over 64 cycles", "read"
   "6", "LOOP_GAIN", "15:0 M, signed, sign-extended from 12 bits", "read"
   "7", "FAULTS", "2:0 fault count, 13:8 code ceiling", "read"

A restart returns the sequencer to its bias step from any step. With manual set, the sequencer goes from the preset straight to acquisition with the band and pump code of the manual register, without the search, the trim or the calibration check. Manual mode is entered by writing the manual register and then 3 (restart and manual) to control.

Start-up
--------

After rst_n rises, the reset synchronizer releases the logic two reference edges later. The sequencer then runs the steps below. Every step before acquisition has a fixed number of reference cycles, unless a reference fault repeats it, and acquisition ends when the lock detector raises locked. Every output is registered, so the outputs of a step change together on its first edge.

.. csv-table::
   :header: "Step", "Cycles", "Starts at cycle", "Starts at (ns)", "Outputs", "Action"

   "Bias", "16", "0", "0", "bias_en, hold_mid", ""
   "Preset", "32", "16", "64", "hold_mid", ""
   "Band search", "5 × 24", "48", "192", "hold_mid", "one trial a step, MSB first (4 settle, 16 count, 4 drain)"
   "Neighbour", "24", "168", "672", "hold_mid", "count the next code up"
   "Gain low", "16 + 64 + 4", "192", "768", "hold_low", "count over 64 cycles"
   "Gain high", "16 + 64 + 4", "276", "1,104", "hold_high", "count over 64 cycles"
   "Probe preset", "16", "360", "1,440", "hold_mid, icp = 14", "both filter nodes to mid at the probe code"
   "Loop gain", "32 + 320 + 4", "376", "1,504", "force_up or force_dn, icp = 14", "forced windows below, then the capture under hold_mid"
   "Trim", "16", "732", "2,928", "hold_mid", "code computed and loaded, nodes back to mid"
   "Acquire", "up to 384", "748", "2,992", "pump_en", "lock detector on from the first cycle"
   "Track", "open-ended", "on lock", "", "pump_en", ""

The lock detector raises locked after 34 cycles of phase_ok in a row (32 good cycles and the two flops of phase_ok), so locked rises at the earliest 782 cycles (3.13 µs) after the bias step begins. When locked has not risen 384 cycles into acquisition (4.53 µs after the bias step begins), the loop parks at mid with cal_error high, and a failed calibration check parks it the same way instead of acquiring. Once locked, phase_ok low in 4 of 8 cycles drops locked and sets the sticky loss bit. The band, pump code and resistor step suit the supply and temperature at which the calibration ran, and the sequencer does not calibrate again in track. A later change of temperature or supply can take 4.0 GHz outside the held band or move the bandwidth and phase margin away from their trim, so the system should write restart after such a change, or when loss sets. The specification's rows hold for a calibration made at the conditions of operation.

The model bench, which runs pll_ctrl in the behavioural loop, measured 3.559, 3.555 and 3.427 µs from reset release to locked at tt, ss and ff (model with the RTL, the clean-clone CI run of commit f4b1295 under taskset -c 0,1 (2 cores)).

Specification
-------------

Every figure in the table comes from the clean-clone CI run of commit f4b1295 under taskset -c 0,1 (2 cores) (`signoff run signoff/pll.toml`), whose verdict is OPEN. The rows are those of the specification and then the project's own, in the order of the sign-off configuration, and the Bench column names the bench of that run and, for the loop and model benches, the run within it. Rows marked stretch are printed but gate nothing. A corner marked no limit is one at which the row does not hold, and the figure there, where the bench printed one, is given for reference. Random jitter is an estimate from simulated sensitivities and device noise.

.. csv-table::
   :header: "Row", "Figure", "Limit", "tt", "ss", "ff", "Met", "Bench", "Source"

   "band_margin", "4.0 GHz inside the tuning range of the band nearest 4.0 GHz at mid control, which the search picks, as a share of 4.0 GHz", "≥ 5 %", "11.51", "13.58", "15.84", "yes", "ring", "schematic"
   "band_overlap", "least overlap of adjacent bands, as a share of the faster band's lower edge", "≥ 5 %", "41.36", "36.73", "43.79", "yes", "ring", "schematic"
   "ffnsd_speedup", "FFNSD ring frequency over the same ring with its feed-forward devices removed", "≥ 1.3 x at tt (stretch)", "1.306", "1.33 (no limit)", "1.304 (no limit)", "yes (stretch)", "ring", "schematic"
   "bandwidth", "closed-loop -3 dB bandwidth after pump trim", "≥ 4, ≤ 10 MHz", "6.291", "7.24", "7.305", "yes", "model", "linear loop from simulated band, code, lock voltage and pump current"
   "phase_margin", "open-loop phase margin after pump trim", "≥ 50 deg", "63.65", "62.86", "61", "yes", "model", "linear loop from simulated band, code, lock voltage and pump current"
   "lock_time", "reset release to lock flag, through band search and pump trim", "≤ 5 us", "3.559", "3.555", "3.427", "yes", "model", "model with the RTL"
   "jitter", "estimated random jitter integrated from 1 to 100 MHz, from the model and noise budget", "≤ 4 ps at tt", "1.348", "no limit", "no limit", "yes", "model, noise budget", "noise budget from schematic device noise through the linear loop, reference path by hand, an estimate"
   "lock_typical", "largest divider-to-reference edge error over the last 20 reference cycles", "≤ 10 ps at tt", "1.999", "1.266 (no limit)", "1.49 (no limit)", "yes", "loop, settling run", "ring and divider fitted, the rest schematic"
   "lock", "largest divider-to-reference edge error over the last 20 reference cycles, every corner", "≤ 10 ps", "1.999", "1.266", "1.49", "yes", "loop, settling run", "ring and divider fitted, the rest schematic"
   "lock_frequency", "magnitude of the output frequency error from interpolated crossings over the last 20 reference cycles, every corner", "≤ 100 ppm", "3.877", "31.32", "1.281", "yes", "loop, lock run", "schematic"
   "model_agreement", "largest model-to-transistor difference of the phase-step response, as a share of the step", "≤ 20 %", "1.602", "1.026", "2.441", "yes", "loop, step run and its model run", "schematic and model"
   "spur", "from the reference-frequency ripple of the control voltage over the last 20 reference cycles", "≤ -33 dBc at ss", "-88.56 (no limit)", "-85.9", "-84.95 (no limit)", "yes", "loop, lock run", "schematic"
   "power", "supply power of the transistor loop in lock", "≤ 20 mW at tt", "3.791", "2.449 (no limit)", "5.657 (no limit)", "yes", "loop, lock run", "schematic"
   "duty_low", "lowest output duty cycle over the mismatch seeds", "≥ 45 %", "48.99", "49.04", "49.15", "yes", "buffer", "schematic"
   "duty_high", "highest output duty cycle over the mismatch seeds", "≤ 55 %", "51.3", "51.57", "51.42", "yes", "buffer", "schematic"
   "logic_bench", "failed checks of the self-checking bench", "≤ 0 at tt", "0", "no limit", "no limit", "yes", "logic", "RTL in Icarus"
   "logic_cases", "bench cases run: lock from a fast and a slow start, lock at both end codes, calibration that cannot succeed, loss of lock and relock with the reference stopped, reset during calibration, register access", "≥ 6 at tt", "37", "no limit", "no limit", "yes", "logic", "RTL in Icarus"
   "logic_reset", "outputs unknown after reset in Icarus", "≤ 0 at tt", "0", "no limit", "no limit", "yes", "logic", "RTL in Icarus"
   "setup_slack_slow", "worst setup slack of the routed logic at the slow corner, 5% derate", "≥ 0 ns at tt", "0.05171", "no limit", "no limit", "yes", "flow", "routed layout of the logic"
   "hold_slack_slow", "worst hold slack of the routed logic at the slow corner, 5% derate", "≥ 0 ns at tt", "0.04157", "no limit", "no limit", "yes", "flow", "routed layout of the logic"
   "setup_slack_fast", "worst setup slack of the routed logic at the fast corner, 5% derate", "≥ 0 ns at tt", "0.2957", "no limit", "no limit", "yes", "flow", "routed layout of the logic"
   "hold_slack_fast", "worst hold slack of the routed logic at the fast corner, 5% derate", "≥ 0 ns at tt", "0.02812", "no limit", "no limit", "yes", "flow", "routed layout of the logic"
   "flow_derate", "timing derate applied to cells and nets, as read back from the timer", "≥ 5 % at tt", "5", "no limit", "no limit", "yes", "flow", "routed layout of the logic"
   "route_violations", "detailed-route violations after the final check", "≤ 0 at tt", "0", "no limit", "no limit", "yes", "flow", "routed layout of the logic"
   "divider_modulus", "output periods of the modulus divider that differ from their word, over every word 8 to 31 and a recorded modulator sequence through the 15/16 boundary, at the highest ring frequency that any mode locks to at that corner", "≤ 0 periods", "not measured", "not measured", "not measured", "not measured", "divider", "schematic"
   "divider_speed", "highest frequency at which the first divide-by-2/3 cell divides right with its modulus control toggling, over the highest ring frequency that the loop can present at that corner in any mode (the fastest band the search visits at mid for N.F 14 to 18, and the picked bands at the top of the control window), less one", "≥ 10 %", "not measured", "not measured", "not measured", "not measured", "divider", "schematic"
   "divider_delay_spread", "spread of the delay from a ring edge to the divider's output edge over words 11 to 22 and a recorded modulator sequence", "≤ 1 ps", "not measured", "not measured", "not measured", "not measured", "divider", "schematic"
   "band_margin_3g5", "3.5 GHz inside the tuning range of the band nearest 3.5 GHz at mid control, as a share of 3.5 GHz", "≥ 5 %", "not measured", "not measured", "not measured", "not measured", "ring", "schematic"
   "band_margin_4g5", "4.5 GHz inside the tuning range of the band nearest 4.5 GHz at mid control, as a share of 4.5 GHz", "≥ 5 %", "not measured", "not measured", "not measured", "not measured", "ring", "schematic"
   "range_locked", "the model locks from reset at N = 14 and at N = 18 (1 when both do)", "≥ 1", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "range_bandwidth_low", "the lower closed-loop -3 dB bandwidth after trim of the runs at N = 14 and N = 18", "≥ 4 MHz", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "range_bandwidth_high", "the higher closed-loop -3 dB bandwidth after trim of the runs at N = 14 and N = 18", "≤ 10 MHz", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "range_phase_margin", "the lower phase margin after trim of the runs at N = 14 and N = 18", "≥ 50 deg", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "range_lock_time", "the longer reset-to-lock time of the runs at N = 14 and N = 18", "≤ 5 us", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "relock_time", "wake from standby to the lock flag with the kept band and code, no search or trim", "≤ 1.5 us", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "frac_lock_time", "reset release to lock flag in fractional mode at N.F = 16.2, through band search and pump trim", "≤ 5 us", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "frac_phase_margin", "open-loop phase margin after pump trim in fractional mode, with the filter's fractional-mode pole", "≥ 50 deg", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "frac_jitter", "estimated random jitter over 1 to 100 MHz in fractional mode at N.F = 16.2, with the modulator's quantisation noise from its own output sequence and the pump's noise over its on-time with the offset", "≤ 4 ps at tt", "not measured", "no limit", "no limit", "not measured", "model", "model"
   "frac_spur", "reference spur from the control-voltage ripple over the last 20 reference cycles of 25 transistor cycles in fractional mode with the modulator's sequence and the pump offset, with the ring bench's gain", "≤ -33 dBc at ss", "no limit", "not measured", "no limit", "not measured", "loop, lock run", "schematic"
   "ssc_depth", "peak-to-peak down-spread of the output frequency, averaged over 1 us windows, as a share of the unspread frequency", "≥ 0.45, ≤ 0.55 %", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "ssc_rate", "repetition rate of the spread profile, from the output frequency", "≥ 30, ≤ 33 kHz", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "ssc_locked", "the lock flag stays high through one whole spread period after lock (1 when it does)", "≥ 1", "not measured", "not measured", "not measured", "not measured", "model", "model"
   "static_offset", "largest static phase offset at the trimmed pump code and three codes either side, identical edges at both PFD pins", "≤ 3 ps", "1.322", "0.7799", "0.715", "yes", "offset", "schematic"
   "offset_seed_margin", "least distance over 20 fixed mismatch seeds at the trimmed code from the static offset to the lock window's threshold on its side, threshold measured in the same bench", "≥ 5 ps", "29.8", "32.76", "29.44", "yes", "offset", "schematic"
   "ring_mode", "every band at the three control points oscillates in the intended mode, and the ring started in its slower mode at code 0 ends in it", "≥ 1", "1", "1", "1", "yes", "ring", "schematic"
   "divider_fast", "division ratio at the corner's highest ring frequency (8 GHz at ff)", "exactly 16", "16", "16", "16", "yes", "divider", "schematic"
   "divider_slow", "division ratio at the corner's lowest ring frequency (2 GHz at ss), dynamic nodes holding", "exactly 16", "16", "16", "16", "yes", "divider", "schematic"
   "ring_divider_bands", "bands whose first divider stage does not halve the ring, every band with vctrl at vdd/2 from a supply ramp, the divider on tap_div and out_buffer with 50 fF on tap_out", "≤ 0", "0", "0", "0", "yes", "ring_divider", "schematic"
   "ring_divider_bands_hot", "the same count at the hot crossing, ff devices at 0.665 V and 125 C", "≤ 0 at ff", "0 (no limit)", "0 (no limit)", "0", "yes", "ring_divider", "schematic"
   "bias_start", "the bias settles within 10% by 1 us from a 100 ns supply ramp", "≥ 1", "1", "1", "1", "yes", "bias", "schematic"
   "pump_mismatch", "worst up/down current mismatch over the control window, at code 20 and at the highest code the trim may choose", "≤ 5 %", "1.247", "3.317", "0.9307", "yes", "cp", "schematic"
   "pump_current_spread", "sigma over 20 fixed mismatch seeds of ln I, I the mean of the up and down currents at code 21 with vctrl at vdd/2", "≤ 20 %", "6.756", "4.828", "8.773", "yes", "cp", "schematic"
   "pump_ratio_spread", "sigma over the same 20 seeds of the up current less the down current, as a share of their mean", "≤ 10 %", "5.58", "3.893", "7.193", "yes", "cp", "schematic"
   "preset_settle", "error left on C1 of a 0.1 V step after 16 reference cycles", "≤ 0.2 %", "0.001181", "0.05658", "4.4e-05", "yes", "preset", "schematic"
   "filter_r_error", "worst distance of the filter's R from 2.2 kOhm x rscale x 14 / (14 - step) over the 8 trim steps, with c1 at 0.2 V, vdd/2 and vdd - 0.2 V, from a 1 uA current forced each way between vctrl and c1", "≤ 0.5 %", "0.2296", "0.2513", "0.2169", "yes", "preset", "schematic"
   "filter_leak", "worst current that the filter's off branches take from c1, every trim bit high, vctrl and c1 held together at 0.2 V, vdd/2 and vdd - 0.2 V", "≤ 1 nA", "0.4384", "0.2747", "0.7731", "yes", "preset", "schematic"
   "window_lead_10ps", "phase_ok reads in lock with the divider leading by 10 ps", "≥ 1", "1", "1", "1", "yes", "lock_window", "schematic"
   "window_lead_50ps", "phase_ok reads out of lock with the divider leading by 50 ps", "≥ 1", "1", "1", "1", "yes", "lock_window", "schematic"
   "window_lag_10ps", "phase_ok reads in lock with the divider lagging by 10 ps", "≥ 1", "1", "1", "1", "yes", "lock_window", "schematic"
   "window_lag_50ps", "phase_ok reads out of lock with the divider lagging by 50 ps", "≥ 1", "1", "1", "1", "yes", "lock_window", "schematic"
   "lock_flag", "least phase_ok level over the last 20 reference cycles of the settling run, as a share of vdd", "≥ 0.9", "0.9999", "0.9999", "0.9998", "yes", "loop, settling run", "ring and divider fitted, the rest schematic"
   "divide_count", "clk_out cycles in every reference cycle of the transistor run started in lock", "exactly 16", "16", "16", "16", "yes", "loop, lock run", "schematic"
   "correction_sign", "the transistor loop started in lock corrects a 20 ps reference offset in the right direction", "≥ 1", "1", "1", "1", "yes", "loop, lock run", "schematic"
   "noise_transient_ratio", "white phase noise of a seeded 200-cycle transient-noise run of the free-running ring against the impulse-sensitivity estimate's white part, as a ratio of L(f) averaged over 1, 3 and 10 MHz", "≥ 0.5, ≤ 2 at tt", "1.146", "no limit", "no limit", "yes", "model, noise budget and transient-noise check", "schematic transient-noise run against the estimate, both estimates"
   "model_lock", "the control logic in the model raises locked, and never cal_error, from reset release through band search, trim and acquisition", "≥ 1", "1", "1", "1", "yes", "model", "model with the RTL"
   "model_mismatch_offset", "static phase offset that the pump's up/down mismatch at the code the logic chose gives over the PFD's reset pulse, from the model's fitted currents", "≤ 3 ps", "0.254", "0.7404", "0.01594", "yes", "model", "model"
   "fit_mismatch_offset", "largest static phase offset that the pump's up/down ratio gives over the PFD's reset pulse, at every code from 1 to the ceiling that the trim may load at the corner (I R of at most 60 mV), from the model's fitted currents and reset pulse", "≤ 3 ps", "0.6713", "2.457", "0.4414", "yes", "pump_fit", "model's pump and PFD fits of the schematic"
   "bandwidth_seeds_low", "least closed-loop bandwidth after trim over 20 fixed mismatch seeds on bias, pump and amplifier", "≥ 4 MHz", "5.542", "6.944", "6.645", "yes", "model", "model, pump currents from the schematic"
   "bandwidth_seeds_high", "largest closed-loop bandwidth after trim over 20 fixed mismatch seeds on bias, pump and amplifier", "≤ 10 MHz", "6.95", "7.941", "8.746", "yes", "model", "model, pump currents from the schematic"
   "phase_margin_seeds", "least phase margin after trim over 20 fixed mismatch seeds on bias, pump and amplifier", "≥ 50 deg", "63.35", "62.06", "60.29", "yes", "model", "model, pump currents from the schematic"
   "synth_setup_slack_slow", "worst setup slack of the synthesised logic at the slow corner, ideal clocks and no wires, 5% derate", "≥ 0 ns at tt", "0.03659", "no limit", "no limit", "yes", "synth_timing", "synthesised logic, ideal clocks and no wires"
   "synth_hold_slack_slow", "worst hold slack of the synthesised logic at the slow corner, ideal clocks and no wires, 5% derate", "≥ 0 ns at tt", "0.03519", "no limit", "no limit", "yes", "synth_timing", "synthesised logic, ideal clocks and no wires"
   "synth_setup_slack_fast", "worst setup slack of the synthesised logic at the fast corner, ideal clocks and no wires, 5% derate", "≥ 0 ns at tt", "0.2814", "no limit", "no limit", "yes", "synth_timing", "synthesised logic, ideal clocks and no wires"
   "synth_hold_slack_fast", "worst hold slack of the synthesised logic at the fast corner, ideal clocks and no wires, 5% derate", "≥ 0 ns at tt", "0.02883", "no limit", "no limit", "yes", "synth_timing", "synthesised logic, ideal clocks and no wires"

The rows below were not measured in this run, for the reasons that signoff/pending records:

- divider_modulus: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- divider_speed: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- divider_delay_spread: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- band_margin_3g5: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- band_margin_4g5: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- range_locked: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- range_bandwidth_low: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- range_bandwidth_high: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- range_phase_margin: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- range_lock_time: mode row of integer N 14 to 18, which is not built yet: its bench prints no such figure.
- relock_time: mode row of fast relock from standby, which is not built yet: its bench prints no such figure.
- frac_lock_time: mode row of fractional N, which is not built yet: its bench prints no such figure.
- frac_phase_margin: mode row of fractional N, which is not built yet: its bench prints no such figure.
- frac_jitter: mode row of fractional N, which is not built yet: its bench prints no such figure.
- frac_spur: mode row of fractional N, which is not built yet: its bench prints no such figure.
- ssc_depth: mode row of spread spectrum, which is not built yet: its bench prints no such figure.
- ssc_rate: mode row of spread spectrum, which is not built yet: its bench prints no such figure.
- ssc_locked: mode row of spread spectrum, which is not built yet: its bench prints no such figure.

Margins over wire loads and crossings
-------------------------------------

Two studies outside CI repeat the rows away from the three corners, and their figures below are taken from their own documents. Both ran at the older commits named below, not at that of the clean-clone CI run of commit f4b1295 under taskset -c 0,1 (2 cores), so a design change made after a study's commit is not in its figures. Figures come from the schematic netlists, except the model bench's rows, which come from the behavioural model fitted at the same conditions by the same bench.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

Every local net of the schematics carries 0.15 fF of wire at the CI corners. The wire-load study (`make wire-study`) ran every bench at tt, ss and ff with 0.30 fF at commit 866e02c, and its document sets each row beside the clean-clone CI run of commit 57601f5, whose circuits and benches the study's commit shares. A row marked loop_full is the whole transistor loop of 600 ns, held to the loop bench's row of the same figure.

.. csv-table::
   :header: "Row", "Limit", "tt", "ss", "ff", "Commit", "Source"

   "band_margin", "≥ 5 %", "11.33", "13.44", "15.62", "866e02c", "schematic"
   "band_overlap", "≥ 5 %", "41.31", "36.69", "43.73", "866e02c", "schematic"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "1.306", "1.331", "1.304", "866e02c", "schematic"
   "bandwidth", "≥ 4, ≤ 10 MHz", "6.39", "9.582", "5.691", "866e02c", "linear loop from simulated band, code, lock voltage and pump current"
   "phase_margin", "≥ 50 deg", "59.8", "52.08", "57.46", "866e02c", "linear loop from simulated band, code, lock voltage and pump current"
   "lock_time", "≤ 5 us", "3.107", "3.107", "3.107", "866e02c", "model with the RTL"
   "jitter", "≤ 4 ps at tt", "1.438", "no limit", "no limit", "866e02c", "noise budget from schematic device noise through the linear loop, reference path by hand, an estimate"
   "lock_typical", "≤ 10 ps at tt", "0.7066", "2.304", "2.241", "866e02c", "ring and divider fitted, the rest schematic"
   "lock_typical (loop_full)", "≤ 10 ps at tt", "0.8559", "0.6177", "2.229", "866e02c", "schematic, whole transistor loop"
   "lock", "≤ 10 ps", "0.7066", "2.304", "2.241", "866e02c", "ring and divider fitted, the rest schematic"
   "lock (loop_full)", "≤ 10 ps", "0.8559", "0.6177", "2.229", "866e02c", "schematic, whole transistor loop"
   "lock_frequency", "≤ 100 ppm", "1.356", "4.891", "31.35", "866e02c", "schematic"
   "lock_frequency (loop_full)", "≤ 100 ppm", "6.803", "9.775", "4.084", "866e02c", "schematic, whole transistor loop"
   "model_agreement", "≤ 20 %", "4.277", "2.965", "9.029", "866e02c", "schematic and model"
   "spur", "≤ -33 dBc at ss", "-95.46", "-87.91", "-86.47", "866e02c", "schematic"
   "spur (loop_full)", "≤ -33 dBc at ss", "-91.67", "-86.14", "-91.66", "866e02c", "schematic, whole transistor loop"
   "power", "≤ 20 mW at tt", "3.749", "2.424", "5.603", "866e02c", "schematic"
   "power (loop_full)", "≤ 20 mW at tt", "3.749", "2.424", "5.603", "866e02c", "schematic, whole transistor loop"
   "duty_low", "≥ 45 %", "48.98", "48.94", "49.2", "866e02c", "schematic"
   "duty_high", "≤ 55 %", "51.32", "51.54", "51.47", "866e02c", "schematic"
   "logic_bench", "≤ 0 at tt", "not run", "not run", "not run", "none", "RTL in Icarus"
   "logic_cases", "≥ 6 at tt", "not run", "not run", "not run", "none", "RTL in Icarus"
   "logic_reset", "≤ 0 at tt", "not run", "not run", "not run", "none", "RTL in Icarus"
   "setup_slack_slow", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "hold_slack_slow", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "setup_slack_fast", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "hold_slack_fast", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "flow_derate", "≥ 5 % at tt", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "route_violations", "≤ 0 at tt", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "divider_modulus", "≤ 0 periods", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "divider_speed", "≥ 10 %", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "divider_delay_spread", "≤ 1 ps", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "band_margin_3g5", "≥ 5 %", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "band_margin_4g5", "≥ 5 %", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "range_locked", "≥ 1", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_bandwidth_low", "≥ 4 MHz", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_bandwidth_high", "≤ 10 MHz", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_phase_margin", "≥ 50 deg", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_lock_time", "≤ 5 us", "not in the study", "not in the study", "not in the study", "none", "model"
   "relock_time", "≤ 1.5 us", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_lock_time", "≤ 5 us", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_phase_margin", "≥ 50 deg", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_jitter", "≤ 4 ps at tt", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_spur", "≤ -33 dBc at ss", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "ssc_depth", "≥ 0.45, ≤ 0.55 %", "not in the study", "not in the study", "not in the study", "none", "model"
   "ssc_rate", "≥ 30, ≤ 33 kHz", "not in the study", "not in the study", "not in the study", "none", "model"
   "ssc_locked", "≥ 1", "not in the study", "not in the study", "not in the study", "none", "model"
   "static_offset", "≤ 3 ps", "1.038", "2.123", "3.231", "866e02c", "schematic"
   "offset_seed_margin", "≥ 5 ps", "-3.286", "2.748", "-30.03", "866e02c", "schematic"
   "ring_mode", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "divider_fast", "exactly 16", "16", "16", "16", "866e02c", "schematic"
   "divider_slow", "exactly 16", "16", "16", "16", "866e02c", "schematic"
   "ring_divider_bands", "≤ 0", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "ring_divider_bands_hot", "≤ 0 at ff", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "bias_start", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "pump_mismatch", "≤ 5 %", "2.042", "4.034", "1.844", "866e02c", "schematic"
   "pump_current_spread", "≤ 20 %", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "pump_ratio_spread", "≤ 10 %", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "preset_settle", "≤ 0.2 %", "0.001448", "0.06546", "3.8e-05", "866e02c", "schematic"
   "filter_r_error", "≤ 0.5 %", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "filter_leak", "≤ 1 nA", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "window_lead_10ps", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "window_lead_50ps", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "window_lag_10ps", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "window_lag_50ps", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "lock_flag", "≥ 0.9", "0.9365", "0.9342", "0.9367", "866e02c", "ring and divider fitted, the rest schematic"
   "lock_flag (loop_full)", "≥ 0.9", "0.937", "0.9348", "0.94", "866e02c", "schematic, whole transistor loop"
   "divide_count", "exactly 16", "16", "16", "16", "866e02c", "schematic"
   "divide_count (loop_full)", "exactly 16", "16", "16", "16", "866e02c", "schematic, whole transistor loop"
   "correction_sign", "≥ 1", "1", "1", "1", "866e02c", "schematic"
   "noise_transient_ratio", "≥ 0.5, ≤ 2 at tt", "not in the study", "not in the study", "not in the study", "none", "schematic transient-noise run against the estimate, both estimates"
   "model_lock", "≥ 1", "not in the study", "not in the study", "not in the study", "none", "model with the RTL"
   "model_mismatch_offset", "≤ 3 ps", "not in the study", "not in the study", "not in the study", "none", "model"
   "fit_mismatch_offset", "≤ 3 ps", "not in the study", "not in the study", "not in the study", "none", "model's pump and PFD fits of the schematic"
   "bandwidth_seeds_low", "≥ 4 MHz", "1.896", "3.906", "1.495", "866e02c", "model, pump currents from the schematic"
   "bandwidth_seeds_high", "≤ 10 MHz", "13.41", "13.79", "15.95", "866e02c", "model, pump currents from the schematic"
   "phase_margin_seeds", "≥ 50 deg", "48.35", "42.84", "31.24", "866e02c", "model, pump currents from the schematic"
   "synth_setup_slack_slow", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"
   "synth_hold_slack_slow", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"
   "synth_setup_slack_fast", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"
   "synth_hold_slack_fast", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"

- logic was not run: an RTL simulation that no wire load bears on.

Corner crossings
~~~~~~~~~~~~~~~~

The CI corners pair slow devices with the hot end and low supply, and fast devices with the cold end and high supply. The crossing study (`make crossings`) ran each block's shortest bench, the offset bench and the model bench at the other ends at commits 6f4e04e-dirty, ae026e8, ae026e8-dirty, and its document sets each row beside the clean-clone CI run of commit ae026e8. The crossings are cold (ss at 0.665 V and -40 °C), hot (ff at 0.665 V and 125 °C), passive_low (ss devices with rscale and cscale at 0.8), passive_high (ff devices with rscale and cscale at 1.2).

.. csv-table::
   :header: "Row", "Limit", "cold", "hot", "passive_low", "passive_high", "Commit", "Source"

   "band_margin", "≥ 5 %", "17.36", "8.151", "9.333", "13.82", "6f4e04e-dirty, ae026e8-dirty", "schematic"
   "band_overlap", "≥ 5 %", "41.45", "36.02", "36.91", "43.78", "6f4e04e-dirty, ae026e8-dirty", "schematic"
   "ffnsd_speedup", "≥ 1.3 x at tt (stretch)", "1.205", "1.343", "1.321", "1.316", "6f4e04e-dirty, ae026e8-dirty", "schematic"
   "bandwidth", "≥ 4, ≤ 10 MHz", "failed (exit 1)", "7.141", "7.705", "4.903", "ae026e8", "linear loop from simulated band, code, lock voltage and pump current"
   "phase_margin", "≥ 50 deg", "failed (exit 1)", "60.85", "61.31", "64.67", "ae026e8", "linear loop from simulated band, code, lock voltage and pump current"
   "lock_time", "≤ 5 us", "failed (exit 1)", "3.107", "3.107", "3.107", "ae026e8", "model with the RTL"
   "jitter", "≤ 4 ps at tt", "failed (exit 1)", "no limit", "no limit", "no limit", "ae026e8", "noise budget from schematic device noise through the linear loop, reference path by hand, an estimate"
   "lock_typical", "≤ 10 ps at tt", "not run", "not run", "not run", "not run", "none", "ring and divider fitted, the rest schematic"
   "lock", "≤ 10 ps", "not run", "not run", "not run", "not run", "none", "ring and divider fitted, the rest schematic"
   "lock_frequency", "≤ 100 ppm", "not run", "not run", "not run", "not run", "none", "schematic"
   "model_agreement", "≤ 20 %", "not run", "not run", "not run", "not run", "none", "schematic and model"
   "spur", "≤ -33 dBc at ss", "not run", "not run", "not run", "not run", "none", "schematic"
   "power", "≤ 20 mW at tt", "not run", "not run", "not run", "not run", "none", "schematic"
   "duty_low", "≥ 45 %", "49.99", "48.92", "48.39", "49.25", "6f4e04e-dirty", "schematic"
   "duty_high", "≤ 55 %", "51.97", "51.54", "51.39", "51.2", "6f4e04e-dirty", "schematic"
   "logic_bench", "≤ 0 at tt", "not run", "not run", "not run", "not run", "none", "RTL in Icarus"
   "logic_cases", "≥ 6 at tt", "not run", "not run", "not run", "not run", "none", "RTL in Icarus"
   "logic_reset", "≤ 0 at tt", "not run", "not run", "not run", "not run", "none", "RTL in Icarus"
   "setup_slack_slow", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "hold_slack_slow", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "setup_slack_fast", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "hold_slack_fast", "≥ 0 ns at tt", "no run", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "flow_derate", "≥ 5 % at tt", "no run", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "route_violations", "≤ 0 at tt", "no run", "no run", "no run", "no run", "no run", "routed layout of the logic"
   "divider_modulus", "≤ 0 periods", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "divider_speed", "≥ 10 %", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "divider_delay_spread", "≤ 1 ps", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "band_margin_3g5", "≥ 5 %", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "band_margin_4g5", "≥ 5 %", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "range_locked", "≥ 1", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_bandwidth_low", "≥ 4 MHz", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_bandwidth_high", "≤ 10 MHz", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_phase_margin", "≥ 50 deg", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "range_lock_time", "≤ 5 us", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "relock_time", "≤ 1.5 us", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_lock_time", "≤ 5 us", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_phase_margin", "≥ 50 deg", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_jitter", "≤ 4 ps at tt", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "frac_spur", "≤ -33 dBc at ss", "not run", "not run", "not run", "not run", "none", "schematic"
   "ssc_depth", "≥ 0.45, ≤ 0.55 %", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "ssc_rate", "≥ 30, ≤ 33 kHz", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "ssc_locked", "≥ 1", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "static_offset", "≤ 3 ps", "1.424", "0.5872", "0.9387", "1.592", "ae026e8, ae026e8-dirty", "schematic"
   "offset_seed_margin", "≥ 5 ps", "18.59", "36.15", "39.23", "25.62", "ae026e8, ae026e8-dirty", "schematic"
   "ring_mode", "≥ 1", "1", "1", "1", "1", "6f4e04e-dirty, ae026e8-dirty", "schematic"
   "divider_fast", "exactly 16", "16", "16", "16", "16", "6f4e04e-dirty", "schematic"
   "divider_slow", "exactly 16", "16", "16", "16", "16", "6f4e04e-dirty", "schematic"
   "ring_divider_bands", "≤ 0", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "ring_divider_bands_hot", "≤ 0 at ff", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "bias_start", "≥ 1", "1", "1", "1", "1", "6f4e04e-dirty", "schematic"
   "pump_mismatch", "≤ 5 %", "0.4778", "4.478", "7.797", "0.9404", "6f4e04e-dirty", "schematic"
   "pump_current_spread", "≤ 20 %", "8.772", "4.813", "4.571", "9.036", "6f4e04e-dirty", "schematic"
   "pump_ratio_spread", "≤ 10 %", "7.225", "3.901", "3.609", "7.413", "6f4e04e-dirty", "schematic"
   "preset_settle", "≤ 0.2 %", "0.07079", "3e-05", "7.2e-05", "0.01115", "6f4e04e-dirty", "schematic"
   "filter_r_error", "≤ 0.5 %", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "filter_leak", "≤ 1 nA", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic"
   "window_lead_10ps", "≥ 1", "1", "1", "1", "1", "6f4e04e-dirty", "schematic"
   "window_lead_50ps", "≥ 1", "1", "1", "1", "1", "6f4e04e-dirty", "schematic"
   "window_lag_10ps", "≥ 1", "1", "1", "1", "1", "6f4e04e-dirty", "schematic"
   "window_lag_50ps", "≥ 1", "1", "1", "1", "1", "6f4e04e-dirty", "schematic"
   "lock_flag", "≥ 0.9", "not run", "not run", "not run", "not run", "none", "ring and divider fitted, the rest schematic"
   "divide_count", "exactly 16", "not run", "not run", "not run", "not run", "none", "schematic"
   "correction_sign", "≥ 1", "not run", "not run", "not run", "not run", "none", "schematic"
   "noise_transient_ratio", "≥ 0.5, ≤ 2 at tt", "not in the study", "not in the study", "not in the study", "not in the study", "none", "schematic transient-noise run against the estimate, both estimates"
   "model_lock", "≥ 1", "failed (exit 1)", "1", "1", "1", "ae026e8", "model with the RTL"
   "model_mismatch_offset", "≤ 3 ps", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model"
   "fit_mismatch_offset", "≤ 3 ps", "not in the study", "not in the study", "not in the study", "not in the study", "none", "model's pump and PFD fits of the schematic"
   "bandwidth_seeds_low", "≥ 4 MHz", "failed (exit 1)", "6.704", "7.246", "4.51", "ae026e8", "model, pump currents from the schematic"
   "bandwidth_seeds_high", "≤ 10 MHz", "failed (exit 1)", "8.25", "8.939", "6.545", "ae026e8", "model, pump currents from the schematic"
   "phase_margin_seeds", "≥ 50 deg", "failed (exit 1)", "60.37", "60.95", "63.83", "ae026e8", "model, pump currents from the schematic"
   "synth_setup_slack_slow", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"
   "synth_hold_slack_slow", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"
   "synth_setup_slack_fast", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"
   "synth_hold_slack_fast", "≥ 0 ns at tt", "not in the study", "not in the study", "not in the study", "not in the study", "none", "synthesised logic, ideal clocks and no wires"

- loop was not run: the whole PLL, not a block's bench; lock, bandwidth and phase margin at the crossings come from the model bench, which fits the ring, pump and filter at the crossing.
- loop_full was not run: the whole PLL on transistors for 600 ns, outside CI and not a block's bench.
- logic was not run: an RTL simulation that no corner bears on.

Power
-----

Supply power in mW by block, from the benches of the clean-clone CI run of commit f4b1295 under taskset -c 0,1 (2 cores) (schematic netlists). The rest of the PLL is not measured on its own but is the difference between the loop's total and the three blocks that their own benches measure, so it also carries any difference in operating point between those benches and the loop.

.. csv-table::
   :header: "Block", "tt", "ss", "ff", "Figure", "What"

   "Ring", "3.399", "2.128", "5.344", "ring.power_mw", "the ring alone at the band nearest 4.0 GHz, control at mid (the divider's clock buffer and first stage and the output buffer run from a supply of their own in that bench)"
   "Output buffer", "0.143", "0.1297", "0.1692", "buffer.power_mw", "into 50 fF, without mismatch"
   "Divider", "0.01113", "0.009868", "0.01313", "divider.power_uw", "clock buffer and div16, clocked at 4.0 GHz"
   "Rest of the PLL", "0.2382", "0.1807", "0.1311", "difference", "PFD, lock window, receivers, pump, amplifier, bias and preset, as the total less the three blocks above"
   "Total", "3.791", "2.449", "5.657", "loop.power_mw", "the transistor loop in lock (lock run)"

Random jitter
-------------

Random jitter at tt in ps rms from 1 to 100 MHz, from the model bench of the clean-clone CI run of commit f4b1295 under taskset -c 0,1 (2 cores). Both totals are estimates. ngspice has no periodic noise analysis, so the first takes the ring's phase noise from its impulse sensitivity and the devices' .noise, and every source through its own transfer of the linear loop. The second replaces the ring's white part by that of a seeded 200-cycle transient-noise run of the free-running ring with a noise source on every ring device, which read 1.15 times the first method's white level (the row noise_transient_ratio). The ring's flicker part is the first method's in both, because a record of a few thousand cycles cannot resolve it (doc/notes/noise.md).

.. csv-table::
   :header: "Source", "Jitter (ps)", "Method"

   "Ring, through 1 - H", "0.6765", "impulse sensitivity from 48 charge kicks, device noise from .noise at 24 bias points"
   "Pump", "0.2253", ".noise of the pump in lock, weighted by its on-time"
   "Bias", "0.00092", "the bias devices' share of the same run"
   "Filter resistor", "1.139", "4kTR through the linear loop"
   "Reference path, PFD, divider", "0.1047", "estimated by hand"
   "Total, impulse-sensitivity method", "1.348", "model.jitter_ps"
   "Total, ring white part from the transient-noise run", "1.367", "model.jitter_transient_ps, the ring's white part times 1.15"

CPU time
--------

CPU seconds that each bench of the clean-clone CI run of commit f4b1295 under taskset -c 0,1 (2 cores) printed for its own processes (total_cpu_s where the bench prints one, which the loop bench and the model bench's noise budget do, and cpu_s otherwise). The run's verdict is OPEN.

.. csv-table::
   :header: "Bench", "tt", "ss", "ff", "Sum"

   "offset", "610", "572", "748", "1,931"
   "ring", "106", "110", "98", "314"
   "divider", "21", "57", "30", "108"
   "ring_divider", "157", "163", "146", "465"
   "bias", "13", "9", "12", "34"
   "cp", "27", "22", "32", "81"
   "preset", "5", "4", "4", "12"
   "lock_window", "60", "54", "64", "179"
   "loop", "874", "903", "1,273", "3,050"
   "model", "397", "257", "183", "837"
   "pump_fit", "34", "28", "27", "89"
   "flow", "982", "no corner", "no corner", "982"
   "synth_timing", "23", "no corner", "no corner", "23"
   "buffer", "77", "75", "80", "232"
   "Sum", "3,384", "2,255", "2,698", "8,336"

The logic bench prints no CPU figure, so the sums leave them out.

Plots
-----

.. figure:: plots/tuning_tt.png
   :alt: tuning curves

   Tuning curves of every band, the ring bench at tt (schematic), from the clean-clone CI run of commit 8cf283f.

.. figure:: plots/lock_tt.png
   :alt: lock transient

   Lock transient, the loop bench at tt: vctrl of the settling run, and the divider-to-reference edge error at the PFD pins after the release and the 100 ps step, in the settling run, the transistor step run and the model's repeat of the step run (model over transistors), from the clean-clone CI run of commit 8cf283f.

.. figure:: plots/phase_noise_tt.png
   :alt: phase noise by source

   Phase noise by source, the model bench's noise budget at tt (an estimate from the model and the schematic's device noise), from the clean-clone CI run of commit 8cf283f.

.. figure:: plots/logic_layout.png
   :alt: routed layout of the logic

   Routed layout of pll_ctrl, the flow bench (routed layout of the logic), from the clean-clone CI run of commit 8cf283f.
