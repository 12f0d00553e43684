Design review
=============

The plan was read against the specification by reviewers with no part in it, who worked concrete
cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run). Nothing was simulated in that review. Each fault
below was found that way, except where the table says a bench found it. The last column names the
bench or test that now covers the case, or the part that will bring it while that part is not
built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lock window sampled up OR dn on a delayed reference. With the divider leading, the
       reference edge ends the pulse inside the reset delay, so phase_ok stayed high for any lead.
       The band search leaves the ring fast, so every acquisition starts with the divider leading
       and locked rose whatever the phase.
     - False lock flag
     - The ORed pulse is sampled on its own rising edge, delayed by a replica of the PFD reset
       path plus 25 ps, so a lead and a lag are both seen.
     - lock_window bench, divider leading and lagging by 10 and 50 ps. The logic bench case
       starting from a fast ring comes with the logic.
   * - 2
     - A stopped reference froze the reference-clocked logic with locked still high.
     - Wrong status
     - A watchdog in the div4 domain drops locked (see case 13 for what it must clear).
     - Logic bench case reference_stopped (reference stopped for 2 µs in lock, then restarted).
   * - 3
     - The output frequency error counted whole clk_out cycles against 320. One cycle is
       3125 ppm, so any error under it read 0 and an edge on the window boundary read 3125 ppm.
     - Random lock_frequency failures
     - Frequency from interpolated crossings, (n - 1) / (t_last - t_first).
     - tests/test_measure.py: sources at +100 ppm, -100 ppm and twice the frequency.
   * - 4
     - cal_error was taken from the final code. Code 00000 was never counted, so a ring whose
       band 0 holds 4.0 GHz at ss was flagged, and a right 11111 at ff likewise.
     - Lock fails at ss or ff
     - cal_error comes from the lock voltage projected from the two gain counts. The end codes
       are legal bands.
     - Logic bench cases band_00000, band_11111, beyond_00000 and beyond_11111.
   * - 5
     - The search kept the last code faster than the target, so the lock point sat up to one band
       step below mid, and the gain was read between mid and mid + 0.1 V, where the loop never sits.
     - Band margin, bandwidth
     - A 5-bit bank, a neighbour count keeping the nearer of c and c + 1, and the gain read at
       mid - 0.05 V and mid + 0.05 V.
     - ring bench margin on the band nearest 4.0 GHz at mid, and the loop bench, which picks the
       band the same way and reads the gain at mid +/- 0.05 V. The model bench prints the lock
       voltage that its logic reaches (lock_vctrl_mv).
   * - 6
     - The preset drove vctrl alone, so C1 charged through R (145 ns at tt, 209 ns at ss) and was
       at 71% when the search began. The gain then read up to 37% low.
     - Bandwidth at ss
     - The filter has a c1 port and the preset forces both nodes through switches with a time
       constant of 10 ns or less.
     - preset bench: a 0.1 V step settles to 0.2% in 16 reference cycles at ss.
   * - 7
     - With a strong-inversion beta multiplier the loop gain after trim goes as 1/(mu Cox R). At
       the crossings (ff hot with low R, ss cold with high R) the bandwidth spread 3.35 times,
       against the 2.5 times that 4 to 10 MHz allows.
     - Bandwidth at crossings
     - A weak-inversion beta multiplier, so the unit current times R is n VT ln K and R cancels.
     - bias bench: start-up from a supply ramp and current times R at every corner. The model
       bench's bandwidth and phase margin at every corner.
   * - 8
     - The transistor loop's CPU time was estimated at 5 ps steps for 250 devices. The kit needs
       1 ps and the loop holds about 290 FinFETs, so the run is 3 to 7 times longer, and the old
       fallback left too few cycles for the 20-cycle rows.
     - CI time
     - Budget at 1 ps and 300 ns. The loop bench records its CPU time at every corner. The
       fallback uses 25-cycle transistor runs.
     - loop bench cpu_s, recorded in the README.
   * - 9
     - A 0.1% frequency difference between the model's oscillator and the transistor ring grows to
       24 to 36 ps of phase-error difference, over the 20 ps that model agreement allows.
     - Model agreement
     - The loop deck's first four cycles run with the pump off and measure the transistor ring's
       frequency there. The model starts from it, aligned to the first divider edge. The deck starts
       at the lock voltage rather than at the preset's mid level, because a frequency error at release
       settles only with R C1 (see doc/notes/loop.md), so the preset stays open in that deck and is
       held to its own bench.
     - loop bench: the model repeats the transistor step run from its start, with its oscillator
       offset to the frequency measured there (model_error_pct).
   * - 10
     - The jitter budget counted the ring only above the loop bandwidth, as a brick wall. Through
       the real 1 - H the ring gives 3.5 ps and the sum passes 4 ps.
     - Jitter
     - Every source through its own transfer, with the ring line at 2.5 ps.
     - Noise budget (model/noise_budget.py) and model.jitter_ps at tt.
   * - 11
     - The ring has a second mode, through the node k-3 devices alone, in which node k+1 leads
       node k by a seventh of a period and which runs about 0.7 times as fast. The ring bench found
       it real: with the footer under Mn and Mf, the starved pull-down at vctrl = 0.2 V left Mp in
       charge and the ring ran in the slow mode even when started in the intended one.
     - No band reaches 4.0 GHz at ss
     - Mn's source goes straight to vss, so Mn stays strong at any vctrl, and the footer starves
       only the feed-forward device. vctrl now sets how much the feed-forward path speeds the
       edge, from the NSD ring at 0.2 V upwards.
     - ring bench: every tuning point's node phase is checked, and a run at code 0 started in
       the slow mode must end in the intended one (mode_ok).
   * - 12
     - Bias and pump mismatch: 10 mV on each beta-multiplier device moves n VT ln K by about 30%
       at -40 C, and 10 mV on a weak-inversion mirror unbalances up and down currents by about
       35%, which leaves a static phase offset near 35 ps, outside the lock window.
     - Bandwidth at ff, lock flag
     - Fixed mismatch seeds on the bias and pump, with bandwidth held to its limits and the static
       phase offset well inside 25 ps. Matched devices are built from repeated fingers.
     - Offset bench over 20 fixed seeds (offset_seed_margin) and the model bench's bandwidth and
       phase margin over the same seeds (bandwidth_seeds_low, bandwidth_seeds_high,
       phase_margin_seeds). See finding 3 of the review of the first loop.
   * - 13
     - A stopped reference returns after 2 us with vctrl at ground. If the watchdog only masks
       locked, the flag rises on a wrong clock. If it clears the lock state, a loss detector
       active only while locked never sets the sticky bit.
     - Wrong status
     - The watchdog clears the lock state and its cycle count asynchronously and sets the sticky
       loss bit. locked returns only after 32 new good cycles.
     - Logic bench case reference_stopped, which checks both.
   * - 14
     - To cover the corner spread the bank spans about 3:1 rather than 2.2:1, so a band step is up
       to 8% at the fast end against the 5% planned. The band nearest 4.0 GHz at mid then holds the
       lock point up to about 4% from mid frequency, about 20 mV of vctrl at 7.7 GHz/V.
     - Band margin, lock-voltage offset
     - None needed for the rows: the picked band's margin is above 13% at every corner, because
       vctrl tunes about 45% over the window. Found by the ring bench.
     - ring bench band_margin_pct and band_overlap_pct; loop bench lock_vctrl_mv.

Review of the first closed loop
-------------------------------

The first loop that closed on transistors was read the same way, with a clean-clone CI run, a
linear model of the loop as built and short probe decks of the project's own cells. The probes
drive two ref_rx cells from one source, so both PFD pins see identical edges, into the PFD, lock
window, bias, pump and amplifier, with vctrl held at the lock voltage. The last column gives the
bench that now covers each case. Figures are from the clean-clone CI run of commit 57601f5, before the changes of the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With identical edges at the PFD pins the pump delivered -0.163 fC a cycle at tt and code
       11 (14 ps of offset) and -0.262 fC at ff and code 10 (26 ps). At ff that reaches the lock
       window's threshold.
     - lock_typical, lock
     - 16-fin slvt steering devices, smaller cascodes, an up idle switch that turns off two
       inverters after up, a copy of ref_rx on the divider's PFD input, and the filter scaled for
       twice the current, so the trim picks codes near 21 and the pump runs near 20 µA. The fixed
       charge that is left (about -0.1 fC a cycle) is traced to the first 100 ps of the pulse but
       not removed (doc/notes/charge_pump.md).
     - offset bench at every corner, trimmed code and three codes either side (row static_offset,
       at most 3 ps). Met at tt and ss; at ff 3.51 ps at code 18 after three recorded attempts.
       Listed in signoff/pending. An unsettled run now repeats with 20 warm-up cycles, so the
       bench reaches its end at ff (it had stopped at mismatch seed 6).
   * - 2
     - 10 mV of threshold offset on the amplifier's input device moved the net charge by
       0.26 fC, about 23 ps at code 11 (estimate of about 45 ps of offset sigma).
     - lock rows, lock flag
     - Twice the current halves the picoseconds a millivolt, and the amplifier's pair is four
       repeated instances a side.
     - offset bench over 20 fixed seeds (row offset_seed_margin: the worst seed at least 5 ps
       inside the lock window's threshold on its side). The amplifier's share is under 12 mV of
       dummy offset over the seeds. Missed at tt (-1.6 ps) and at ff (-29.6 ps, seed 12) and
       listed in signoff/pending.
   * - 3
     - Every mirror was one instance with nf, so each took the whole 10 mV sigma. The pump current
       at the trimmed code spread from 4 to 59 µA over 20 seeds at ff, and the bandwidth from 1.3
       to 18 MHz.
     - bandwidth, phase margin, lock
     - Every matched device of bias, pump and amplifier is four repeated instances. A bias with
       K = 64, eight-instance devices and 1 kΩ source resistors in the pump mirrors halved the
       spread, but with it the loop's settling run stopped on a short time step at ff and the
       model's pump deck lost its operating point at tt, so it was taken out
       (doc/notes/charge_pump.md). Not fixed.
     - model bench over the same 20 seeds (rows bandwidth_seeds_low, bandwidth_seeds_high,
       phase_margin_seeds) and the offset bench over seeds. Missed and listed in signoff/pending.
   * - 4
     - The 100 ps step leaves 5.6 ps (tt), 4.1 ps (ss) and 7.2 ps (ff) of tail over the last 20
       cycles at 400 ns, and 600 ns on transistors costs about 3,100 s of CPU a corner.
     - lock rows, CI time
     - The two-run scheme: a 1 µs settling run with the ring and divider fitted at the corner and
       every other block on transistors, and 25-cycle transistor runs in lock and from the step.
       The whole 600 ns transistor run stays as make loop-full.
     - loop bench: lock_phase_ps from the settling run, freq_error_ppm, spur_dbc, power_mw,
       divide_count and correction_ok from the lock run, model_error_pct from the step run.
       make loop-full at commit 57601f5 (600 ns, 3 ps largest step): 1.27, 0.62 and 1.44 ps over
       the last 20 cycles at tt, ss and ff, for about 3,000 s of CPU a corner.
   * - 5
     - At 11.5 µA, 7.6 GHz/V and 5 kΩ the filter resistor alone gives about 1.65 ps rms from 1 to
       100 MHz (estimate), and the ring at half its power budget about 3.3 ps.
     - jitter
     - The scaled filter halves the resistor. The noise budget now puts the resistor at 1.23 ps,
       the ring at 0.74 ps and the total at about 1.5 ps (estimates).
     - model bench jitter_ps at tt through model/noise_budget.py.
   * - 6
     - The loop bench wrote phase_ok but reported nothing from it.
     - lock flag
     - The loop bench prints the least phase_ok level over the last 20 cycles of the settling run.
     - loop bench, row lock_flag (at least 0.9 of vdd).
   * - 7
     - The loop bench printed step_ps from its setting, not from the run.
     - CPU record
     - Every run prints the largest interval between the time points that it accepted.
     - loop bench settling_step_ps, step_step_ps and lock_step_ps.
   * - 8
     - The ring and buffer benches start their own thread pools while signoff runs eight
       bench-corners at once, which loaded 8 cores to 16.
     - CI time
     - Every bench runs one ngspice process at a time.
     - benches/ring.py, buffer.py, loop.py, model.py and offset.py.
   * - 9
     - The plan's neighbour count reads code c + 1, which wraps from 31 to 0 in five bits.
     - band at ff
     - The neighbour step saturates at 31.
     - logic bench case search_ends_at_31.

Margins at doubled wire loads and at the crossings
--------------------------------------------------

The wire-load study (doc/wire_load_study.rst) and the crossings (doc/crossings.rst) were read for
every row's least margin over the CI corners, the crossings and 0.30 fF of wire load. The runs that
found each case are named in those documents. The changes below were rerun at the three CI corners
in the clean-clone CI run of commit 0e6a7a0 (README): bandwidth 5.26, 8.99 and 5.13 MHz, phase margin
63.1, 61.3 and 57.3 degrees, lock_flag 0.9998 of vdd or more at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Least margin of the rows that were met: bandwidth 9.65 MHz against at most 10 and phase
       margin 51.9 degrees against at least 50, both at ss (model), because the trim sees the
       oscillator gain alone and the pump's unit current follows absolute temperature.
     - bandwidth, phase margin
     - Filter at 2.2 kΩ, 70 pF and 3 pF: the bandwidth is about 12% lower everywhere and the
       pole moves from 15 to 25 MHz (doc/notes/loop.md). No devices or power; 1.4 pF less
       capacitance. The least phase margin over the seeds falls at tt and ff.
     - model bench at every corner and, at the commits named there, at the four crossings and at
       0.30 fF.
   * - 2
     - lock_flag 0.934 of vdd at ss with 0.30 fF (0.945 at 0.15 fF): phase_ok was the latch node
       and dipped by 45 mV at every write.
     - lock flag
     - phase_ok from an output inverter on phase_b; the latch node is internal
       (doc/notes/pfd.md). Two devices.
     - loop bench lock_flag at every corner, lock_window bench.
   * - 3
     - pump_mismatch 5.22% at the passive_low crossing (ss with rscale and cscale at 0.8), where the
       bias current follows 1/rscale and code 20 runs at 36.8 µA, so the up source loses 5% at
       vdd - 0.2 V.
     - pump matching at the window edge
     - Not fixed. The three PMOS cascodes at twice the fingers gave 4.00% there in a scratch
       netlist, but raised the static offset at ff from 3.53 to 3.81 ps, so they were not put in
       the cells (doc/notes/charge_pump.md). Listed in signoff/pending.
     - cp bench at the crossing (make crossings).
   * - 4
     - At ss, 0.665 V and -40 °C the model bench's pump deck and the cp bench stopped on a
       singular-matrix warning during gmin stepping, and the lock_window bench's window run on
       "Timestep too small" with a 1 ps step.
     - benches that stop where the circuit works
     - The pump's down state starts from the up state's operating point, the cp bench starts from
       the bias cell's own operating point, and the window run is repeated at 2 ps when it stops on a
       short step (window_retry).
     - model, cp and lock_window benches at the cold crossing (make crossings).
   * - 5
     - The least margins of all are the seed rows and the static offset at ff, which were missed
       before this study and stay missed (doc/wire_load_study.rst gives them at 0.30 fF).
     - bandwidth, phase margin and lock over mismatch
     - None in this change. They have three recorded attempts each (doc/notes/charge_pump.md); the
       matching that holds needs a bias and pump whose operating point the benches find at every
       corner, and the nodeset changes in row 4 are a first step toward that.
     - offset and model benches over 20 seeds; listed in signoff/pending.

Matching of the bias and pump, and a lock window of its own
-----------------------------------------------------------

The loop was reviewed once more under the 10 mV sigma threshold mismatch of every device, with probe
decks of the landed cells at one corner each (the project's 20 seed draws), and the plan was changed
for the lock window as well (case 11 of the plan review). Each fix below was run in the bench that
the last column names, at the commits of this change. The figures of the clean-clone CI run are in
the README.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every bias and pump mirror ran in weak inversion. At code 21 over the 20 seeds the mean of up
       and down spread from 3.4 to 58.1 µA at ff (sigma of ln I 70%), and the up/down ratio had a
       sigma of 42% (seed 16 at -103%). The reference side set most of the spread, and the 16-unit
       code leg was one instance.
     - Bandwidth, phase margin and lock over mismatch
     - K = 64, Nmirror and Ncopy over 70 kΩ, the code legs on a degenerated leg reference of their
       own fed from pbias (each leg unit over its share of 70 mV), every leg as 2^k unit
       instances, and the five pump mirrors as 32 instances over 1.2 kΩ. Nref stays undegenerated,
       because cp_amp takes its tail from nbias. The trim stops at code 26, the highest whose up and
       down currents match within 5% over the window at ss (doc/notes/charge_pump.md), which later
       became a ceiling on I × R (case 13 below).
     - cp bench rows pump_current_spread (6.8, 4.8 and 8.8% at tt, ss and ff) and
       pump_ratio_spread (5.6, 3.9 and 7.2%); the logic bench case trim_ceiling. pump_mismatch at
       the passive_low crossing stays missed (7.80% at code 26, doc/crossings.rst) and is listed in signoff/pending.
   * - M2
     - The worst seed's offset was the steering switches' fixed charge (-0.128 fC a cycle at ff)
       and the amplifier's offset across the switch node, both over a small current, and the static
       offset with nominal devices was 3.53 ps at ff.
     - Static offset, seed margin
     - The fixed charge was traced to Ndown's turn-off (0.132 fC at 16 fins), so Ndown and
       Ndownidle went to 8 fins and the up idle delay to one-fin inverters. cp_amp's input pair is
       32 instances a side and its load mirror 20, which halves its offset sigma to about 3.9 mV.
     - offset bench rows static_offset and offset_seed_margin at every corner.
   * - M3
     - The offset bench took the zero of charge from the mean slope over ±10 ps, so a seed whose up
       and down currents differ read short: seed 16 at ff read 30.3 ps against a true zero at
       62.8 ps.
     - Seed margin reported too good
     - The bench re-centres its bracket on its estimate until the zero lies inside, and takes it
       from the segment that holds it. On the old cells the true margin at ff was -45.4 ps, not
       -30.8 (doc/notes/charge_pump.md).
     - tests/test_offset_bench.py (a zero at 60 ps with 10 and 30 µA slopes in both orders, a curve
       with no zero in range); the offset bench prints the runs each seed took.
   * - M4, 11
     - The window's threshold (23 to 33 ps) lay below the reset overlap (37 to 67 ps) and copied the
       reset path, so an up/down ratio r cost about 1.6 to 2 r of it. A fixed threshold on the ORed
       pulse would never read lock at tt or ss.
     - False out-of-lock over mismatch, or a lock flag that never rises
     - The window samples only the part of the pulse that one of up and dn covers: the first edge
       arms a gate-loaded sample clock, and the later edge through a five-inverter data delay sets
       a latch that it samples. The threshold is the difference of the two delays, 34 to 35 ps at
       ff and 40 to 41 ps at ss, independent of the reset pulse (doc/notes/pfd.md). A first
       version with nine unloaded data inverters lost the window at ss with 0.30 fF of wire load.
     - lock_window bench rows and its threshold figures at every corner and at the four crossings
       (make crossings); offset_seed_margin against the new threshold; the logic bench case
       no_phase_ok, which ends in the acquisition time-out.
   * - M5
     - Operating points failed on a singular-matrix warning during gmin stepping, which vetoed the
       degenerated bias of two earlier attempts, and the same deck warned at a different device
       from one run to the next.
     - Benches that stop where the circuit works
     - pllsim/operating_point.py solves the nominal analog point in the same run from the hand
       nodesets, accepts warnings when gmin or source stepping completes, and judges the point by
       the bias cell's unit current, nbias and pbias. Every deck that holds the bias starts from
       every node of it (.nodeset, or .ic where the transient runs with uic). A case of a seed or
       code deck not found from that start is solved again alone from the case before it. A point
       not found still fails.
     - tests/test_operating_point.py (a deck that warns during gmin stepping and converges, one that
       does not converge, the ranges on both sides, a case solved again and one that still fails).
   * - 15
     - Decks printed their transient stop with six digits while the reader demanded the data within
       1e-6 of the unrounded stop, so a loop bench at a crossing stopped in the model's ring fit
       ("ring.txt ends at 1.547e-08 s, before 1.547e-08 s").
     - Bench stops on a rounding
     - pllsim.spice.deck_time gives the text a deck prints and the value it holds, and every reader
       checks that value.
     - tests/test_spice.py, stops whose rounding goes down and up, through real decks.
   * - 16
     - ngspice's notes and warnings reach the log unbuffered and split lines of printed values, so
       a read-back offset of the cp bench's seeds at ss lost its value and the bench failed.
     - Bench stops where the circuit works
     - run_deck starts ngspice under stdbuf -oL, so its printed lines reach the log whole.
     - tests/test_mismatch.py and tests/test_spice.py (lines split by a note and by a warning).

The trim on the loop gain, and a reference that fails
-----------------------------------------------------

The same review read the control logic against gaps in the reference (L1 to L4), and the plan review
of the changes after it worked the trim's numbers by hand (cases 12 to 14). The trim now forces the
pump at a probe code with the filter floating and counts div4 through the R step, the logic counts
and survives reference faults, and acquisition ends on the lock detector. Each case below was run in
the bench that the last column names, at the commits of this change. The figures of the clean-clone
CI run are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The reference stopped for 40 ns, under the 64 ns watchdog, at three points of calibration.
       The high gain count read 573 against 533 and the trim chose code 20 against 33, and in the
       first band trial band 17 came in place of 14. cal_error stayed low and locked rose. With a
       2 µs gap the trim chose code 1, which gives 0.5 MHz at 16.5 degrees.
     - Wrong code with no error
     - The watchdog counts the div4 cycles in each level of its marker and flags a level more than
       a quarter plus 2 off the last clean one, so a 40 ns gap is a fault. A fault while busy
       repeats the count step that saw it (the whole loop-gain measurement from its probe preset),
       and in acquisition clears only the lock count (doc/notes/logic.md).
     - Logic bench cases gap_40ns, gap_100ns and gap_2000ns in the search, both gain counts and the
       forced windows (12 cases), each ending on the right band and code. gap_100ns_search locks
       right but is a listed miss on the edge error after lock (see L4).
   * - 14
     - Restarting calibration on every fault could livelock: an attempt takes 3 to 3.5 µs, and a
       40 ns gap every 2 µs would hold busy high with no flag.
     - Hang with no status
     - Faults are counted, and the fourth parks the loop with cal_error and a sticky ref_fault bit.
       The count clears on reset, restart or 1024 cycles of held lock, so faults in the first 4 µs
       of lock count too.
     - Logic bench case gap_every_2us (cal_error, ref_fault, 4 faults).
   * - L2
     - A reference that started 300 ns after rst_n rose, with the ring running, set the sticky loss
       bit before the first lock.
     - Wrong status
     - loss and its sticky bit are enabled only once locked has risen since the last reset or
       restart.
     - Logic bench case late_reference (lock, loss clear, no fault).
   * - L3
     - phase_ok fed the lock detector without a synchronizer, and the count bus from the div4
       domain was a plain false path.
     - Early lock flag, untimed crossing
     - phase_ok passes two flops. Every div4-to-reference crossing, the count bus included, keeps a
       datapath-only maximum delay (set_max_delay -ignore_clock_latency, since this OpenSTA has no
       -datapath_only) and loses only its hold check.
     - flow bench rows (setup and hold slack at both corners, routed).
   * - L4
     - lock_time was 3.107 µs at every corner, because acquisition was a fixed 230 cycles.
     - Lock time not measured
     - Acquisition ends when the lock detector raises locked, with a 384-cycle time-out that parks
       the loop with cal_error. The logic bench then showed that locked, which needs phase_ok for
       32 cycles inside the 37 ps window, can rise while the loop still settles: in
       gap_100ns_search the edge error reached 27 ps after lock against the bench's 25 ps. That case
       stays open as a listed miss in signoff/pending.
     - model bench lock_time at every corner and crossing; logic bench case no_phase_ok (time-out).
   * - 12
     - The R step of a forced window settles with R C1 C2 / (C1 + C2), 4 to 9 ns over the corners, so
       windows of four cycles keep 20% to 51% of it, and one 64-cycle window from mid lifts vctrl past
       the control window at ff.
     - Bandwidth at ff
     - Windows of 64 cycles after a half window: down for 32 (not counted), up, down, up (not
       counted), down, up. Every counted window starts on a change of direction, so each loses the
       same 2τ, folded into the target at tt. The ramp swings evenly about mid and cancels in the
       sum for unequal currents too. The probe code is 14, so the swing stays under 110 mV at every
       corner and crossing (105.8 mV at the hot crossing), about 50 to 80 counts.
     - model bench bandwidth and seed rows at every corner and crossing; tests/test_trim.py; logic
       bench cases pump_up_weak and pump_down_weak.
   * - 13
     - Holding the old product gave 5.1 MHz at tt, and the trim's own errors reached the 4 MHz floor
       for a seed with up 19% under down at ss.
     - Thin bandwidth margin over seeds
     - The target is Kvco × I × R = 4.338e8 Hz, 6.4 MHz at tt, and the ceiling holds I × R at the
       chosen code to 60 mV (4 c M ≤ 117 G), which moves with the corner. Each seed trims its own
       code in the model bench, and the linear loop takes the weaker side's current. The budget
       is in doc/notes/logic.md.
     - bandwidth_seeds_low, bandwidth_seeds_high and phase_margin_seeds at every corner and crossing.
   * - 17
     - With unequal up and down currents the forced windows drift from mid, so M reads the ring's
       slope off mid: 20% low for up 1.2 and down 0.8 times the code's at the first probe code 16.
       No order of windows from a preset removes it.
     - Bandwidth error over seeds
     - The probe code went to 14, which shrinks the drift, and the term stands in the trim's budget
       (4% to 5% for a one-sigma seed).
     - logic bench case pump_down_weak (M 31 against 34, inside its budget).
   * - 18
     - The planted half-size source mirror no longer moved a row of the model once the trim counted
       the pump's own current: the model locked at 5.0 MHz.
     - A fault that the model no longer catches
     - The model bench prints the static offset that the pump's up/down ratio at the chosen code gives
       over the PFD's reset pulse (model_mismatch_offset, at most 3 ps), and the fault is aimed at it.
     - [[fault]] half_source_mirror: 20.7 ps at tt against 0.26 ps without it.
   * - 19
     - The PFD's force inputs, drawn first with doubled series devices, loaded the state nodes: up
       rose 3.5 ps later, the reset overlap fell 2.1 ps and the up/upb crossing moved.
     - Static offset, lock window
     - The signal devices keep their sizes, and each series force device (12 fins, always on in
       normal operation) sits at the rail end of its stack (doc/notes/pfd.md).
     - lock_window and offset bench rows at every corner.
   * - 20
     - The new div4 logic missed setup by 0.221 ns at the slow corner, the period check's compare
       and the up/down counter each taking more than the 500 ps div4 cycle.
     - Logic timing
     - Two up-only counters stepping in groups of four bits under registered carries, subtracted at
       the handover, and the period check's limits registered from the last level so that it is two
       equality compares (doc/notes/logic.md, doc/notes/flow.md).
     - flow bench rows.

Sign-off on a machine of two cores
----------------------------------

A machine of this project may have only two cores, and CI then has 120 minutes on them. A
clean-clone run under ``taskset -c 0,1`` of the sign-off before this change took 7,070 s, so the
benches were read once more for work that repeats itself or reads nothing. Each case below was
found in the bench that the last column names, at the commits of this change. The CPU figures are
in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - pllsim.pool counted the machine's cores with os.cpu_count(), which ignores a CPU mask. Under
       ``taskset -c 0,1`` every bench started side runs for eight cores on two.
     - CI time
     - The pool counts the cores of the process's CPU mask, as signoff does.
     - tests/test_pool.py, the mask test with two cores of eight.
   * - C2
     - The constraint fault reran the whole routed flow (810 s of CPU) and the pump fault the whole
       model bench at three corners (1,230 s), each for one row.
     - CI time
     - The constraint fault fails synth_setup_slack_slow of a timing bench on the flow's own
       synthesised netlist (synth_timing, 18 s), and the pump fault fails fit_mismatch_offset of a
       bench with the model's pump and PFD fits alone (pump_fit, about 60 s a corner).
     - [[fault]] period_units and half_source_mirror.
   * - C3
     - The model's pump sweep read the up current of code 1 6.7% low at tt and 6.5% low at ff,
       because code 1 follows the idle code 0 and its mirror gates had not charged in 4 ns. Over
       every code from 1 to the ceiling that gave a static offset of 4.0 ps at tt against 3.
     - A wrong figure at a code the trim may load
     - Code 1 is held for 20 ns, after which it reads the cp bench's operating point; the other
       codes are unchanged.
     - pump_fit at every corner; tests/test_model_fits.py.
   * - C4
     - 77 of the 168 ring noise runs at tt found no operating point by Newton, gmin or source
       stepping, and ngspice fell back on a transient operating point with only warnings.
     - A silent fallback in the noise budget
     - One noise run a bias point with 1000 Newton iterations, where every point converges; the
       transient-noise check takes its bias from those points.
     - tests/test_noise_budget.py and test_noise_transient.py; model bench at tt.
   * - C5
     - The settling run at ss stopped on a short step 332 ps after a rising reference edge, 32 ps
       past its short-step window, and its gear repeat doubled its CPU.
     - CI time
     - The short-step windows reach 400 ps after every rising edge; the run goes through on trap
       at every corner.
     - tests/test_loop_runs.py (a 300 ps window fails); loop bench at three corners.
   * - C6
     - Offset runs that solve their own start found no point at ff for the detectors with their
       inputs tied to 0 V, nor for seed 5 from the guessed start.
     - A bench that stops
     - The detectors are solved through the deck's own source resistors, and a start not found is
       tried with the detectors held, then with the quiet start under uic.
     - tests/test_offset_bench.py; offset bench at three corners.
   * - C7
     - Every transistor deck evaluated each unit instance of the wide devices on its own: the pump,
       amplifier and bias hold 444 transistors, mostly in groups of identical parallel instances
       drawn for the mismatch decks. The device evaluation is most of a transistor run's CPU.
     - CI time
     - Decks that alter no instance (the loop bench, and the pump sweep of the model, pump_fit and
       loop benches) include the cells with each group written as one instance with m=N
       (pllsim/netlist.py), 627 instances to 244. Mismatch and noise decks, and the whole offset
       bench, keep the cells as drawn. The loop bench's CPU fell by 52 to 56%.
     - tests/test_netlist.py (ngspice on both netlists); loop bench at three corners
       (doc/notes/loop.md).

Filter resistor trim
--------------------

The resistor trim was read before its circuit work by one reviewer with no part in it, who had the
specification, the plan's sections on the loop, the yield study and supply rejection, the trim's
notes and logic, and a page on the change. The reviewer ran pump_trim alone in Icarus over 274,298
trims (M from 1 to 2047, G from 1 to 400 in steps of 3) against a model of its rules, with no
mismatch, and worked the loop with the project's linear model. Nothing analog was simulated in the
review. With today's ring every corner and crossing stays at 6.0 to 7.7 MHz and at least 61.2
degrees at N = 16 and N = 18, the jitter at tt at N = 18 reads about 1.40 ps, and the reference spur
at ss moves by 0.02 dB. Note that the ceiling binds, and the step is chosen, by the gain count G
alone (the ceiling binds where G < 46.5 × N / 16), since M cancels between the ceiling and the code.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - A ring whose edges are set by a current (Kvco about 0.57 of today's) needs 2.37 times the
       loop gain at the hot crossing at N = 16 and 2.67 at N = 18, and 2.14 and 2.41 at
       passive_low. At step 7 (R × 2) the hot crossing reads 5.12 and 4.54 MHz, about 3.6 MHz at
       mean - 3 sigma at N = 18.
     - High if that ring is chosen
     - Not fixed, because the ring stays voltage-set for now. doc/notes/logic.md gives how far Kvco
       may fall at each corner and crossing before the aim is lost (0.65 of today's at the hot
       crossing, 0.74 at N = 18). A wider range (an always-in part of 6.6 kΩ, R0 × 10.5 / (10.5 -
       s), or a fourth bit) waits for the choice of the supply rejection.
     - Model bench at the hot crossing over 200 seeds (doc/notes/yield.md).
   * - R2
     - At ss, step 7 with N = 18 and a current-set ring gives 55.6 degrees, about 52.9 degrees at
       mean - 3 sigma, under the 55 degree aim (the specification's 50 still holds).
     - Medium, with R1
     - Not fixed. Switching a part of C2 with the same bits would hold R × C2. With today's ring
       ss stays at step 0 or 1 (61.6 degrees or more over 200 seeds).
     - Model bench at ss over 200 seeds.
   * - R3
     - The reviewer read the working tree while the ports were being carried through: the model's
       calibration deck called the behavioural filter with seven nodes while it still had three,
       and a test read a constant that had moved. At ss, G = 47 sits 1.2% above the ceiling's
       threshold, so a part at G = 46 trims to step 1, and a transistor run at step 0 would then
       differ from the model.
     - High for CI
     - Every filter instance takes the new ports, and the loop bench's transistor runs and the
       model's step run take the step that the trim chose there.
     - Unit tests (tests/test_loop_model.py, test_trim.py, test_preset.py); loop and model benches.
   * - R4
     - A restart does not put step 0 out at once. rstep keeps the old step until the probe preset,
       and the trim register reads it until then.
     - Low
     - None needed. The holds force both filter nodes until the probe preset, and M is counted at
       step 0. doc/notes/logic.md says when step 0 returns.
     - Logic bench register_restart.

Not checked in the review: lock time with the lower zero (the model bench reads 3.54 µs at the hot
crossing), the seeds' spread at the crossings (since run, doc/notes/yield.md), the fractional mode's
third pole, keeping the step through standby, and the timing slack of the wider compares (the flow
bench in CI times them).

The divider on the ring's node
------------------------------

A bench found this case, not a review.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss the first TSPC stage followed the ring's slow, short-swing node at bands 15 to 31, so
       the band search read twice the frequency.
     - Wrong lock frequency
     - Two-inverter clock buffer, divider_buffer, before it.
     - ring_divider bench, corners and hot crossing.
