# 4.0 GHz FFNSD ring PLL on ASAP7

This is the forwarded-clock PLL of a chiplet die-to-die link. It multiplies a 250 MHz reference by 16 in
an integer-N charge-pump loop and drives a 4.0 GHz clock into 50 fF, from 0.7 V ±5% over -40 to 125 °C,
on the ASAP7 predictive FinFET models. It is a pre-layout design: every figure below comes from
schematic netlists.

The oscillator is a ring of seven feed-forward negative-skewed-delay (FFNSD) stages. In stage k the
main pull-down Mn takes node k-1, as in an inverter ring, while the pull-up Mp and a feed-forward
pull-down Mf take node k-3, which has the same polarity two stages earlier. Both edges start early, so
the ring runs about 1.3 times faster than the same ring without Mf. Each node carries a 5-bit
binary-weighted capacitor bank for the band, and vctrl tunes the ring through a footer under Mf alone,
so it sets how much the feed-forward path speeds each edge.

```
 ref_in ─► ref_rx ─► PFD ──► CP (+ unity-gain dummy buffer) ──► vctrl ──► FFNSD ring ──► out_buffer ─► clk_out, 50 fF
                      ▲   │                              filter │   ▲ band[4:0]   │
                      │   └► lock_window ► phase_ok  preset ────┘   │             ▼
                      └──────────────── div16 ◄── TSPC ÷2 ×4 ◄──────┼──────── ring tap
                                          div4 │                    │
   bias (weak-inversion beta multiplier) ─► CP, amp                 │
```

## Results

Every figure below comes from the whole sign-off that `.ci/run` made on a clean clone of this project
(`signoff run signoff/pll.toml`, commit 0e6a7a0, verdict SIGNOFF OPEN, 3,370 s on 8 cores). The Source
column says where each figure comes from: the schematic netlists on transistors, the behavioural
model (fitted to the schematic netlists at the same corner by the same bench), or the RTL. Random
jitter is an estimate from simulated sensitivities and device noise.

| Figure | Limit | tt | ss | ff | Least margin (where, run) | Bench, run | Source |
|---|---|---|---|---|---|---|---|
| Band margin (%) | at least 5 | 11.5 | 13.6 | 15.9 | +63.0% (crossing hot, 866e02c) | ring | schematic |
| Band overlap (%) | at least 5 | 41.4 | 36.7 | 43.8 | +620.4% (crossing hot, 866e02c) | ring | schematic |
| FFNSD speed-up over NSD, code 16 (stretch) | at least 1.3 | 1.31 | 1.33 | 1.30 | +0.4% (tt, 0.15 fF, 0e6a7a0) | ring | schematic |
| Duty cycle over 30 mismatch seeds (%) | 45 to 55 | 49.0 to 51.3 | 49.0 to 51.5 | 49.2 to 51.4 | +5.5% (crossing cold, 866e02c) | buffer | schematic |
| Lock phase error, last 20 cycles (ps) | at most 10 | 0.40 | 1.91 | 3.04 | +69.6% (ff, 0.15 fF, 0e6a7a0) | loop, settling run | ring and divider fitted, the rest schematic |
| Least phase_ok level, last 20 cycles (share of vdd) | at least 0.9 (own row) | 1.000 | 1.000 | 1.000 | +11.1% (ff, 0.15 fF, 0e6a7a0) | loop, settling run | ring and divider fitted, the rest schematic |
| Output frequency error (ppm) | at most 100 | 8.1 | 16.9 | 21.7 | +70.4% (ff, 0.30 fF, 1f97946) | loop, lock run | schematic |
| Reference spur (dBc) | at most -33 at ss | -93.2 | -85.7 | -85.0 | +156.0% (ss, 0.30 fF, 1f97946) | loop, lock run | schematic |
| Supply power in lock (mW) | at most 20 at tt | 3.74 | 2.42 | 5.59 | +81.3% (tt, 0.30 fF, 1f97946) | loop, lock run | schematic |
| clk_out cycles in every reference cycle | 16 (own row) | 16 | 16 | 16 | met | loop, lock run | schematic |
| Correction of a 20 ps offset after 5 cycles (ps) | the right sign (own row) | 5.3 | 6.7 | 5.9 | met | loop, lock run | schematic |
| Model against transistors, 25 cycles of the step (% of the step) | at most 20 | 4.7 | 3.6 | 10.4 | +32.7% (ff, 0.30 fF, 1f97946) | loop, step run and its model run | schematic and model |
| Band, pump code, gain at mid (GHz/V) | | 14, 21, 7.61 | 2, 22, 7.43 | 31, 21, 7.71  |  | loop, calibration | schematic |
| Band and pump code that the logic chose | | 14, 20 | 2, 22 | 31, 20  |  | model | model with the RTL |
| Lock time from reset release (µs) | at most 5 | 3.107 | 3.107 | 3.107 | +37.9% (tt, 0.15 fF, 0e6a7a0) | model | model with the RTL |
| Closed-loop bandwidth (MHz) | 4 to 10 | 5.26 | 8.99 | 5.13 | +10.1% (ss, 0.15 fF, 0e6a7a0) | model | model |
| Phase margin (degrees) | at least 50 | 63.1 | 61.3 | 57.3 | +14.4% (ff, 0.30 fF, 1f97946) | model | model |
| Bandwidth over 20 mismatch seeds (MHz) | 4 to 10 (own rows) | 1.75 to 12.07 | 3.40 to 14.47 | 1.48 to 14.15 | -77.6% (crossing cold, 948b627) | model | model, pump currents from the schematic |
| Least phase margin over 20 seeds (degrees) | at least 50 (own row) | 44.8 | 53.9 | 28.7 | -42.8% (ff, 0.30 fF, 1f97946) | model | model, pump currents from the schematic |
| Random jitter, 1 to 100 MHz (ps rms, estimate) | at most 4 at tt | 1.46 | |  | +63.4% (tt, 0.15 fF, 0e6a7a0) | model, noise budget | model and schematic |
| Static offset at the trimmed code (ps) | | 0.09 | 1.34 | 2.57  |  | offset | schematic |
| Static offset, worst of the trimmed code and three either side (ps) | at most 3 (own row) | 0.83 | 1.69 | 3.53 | -17.7% (ff, 0.15 fF, 0e6a7a0) | offset | schematic |
| Worst static offset over 20 seeds, and its distance to the lock window's edge (ps) | distance at least 5 (own row) | 28.6, -1.6 | 25.3, 6.7 | 53.2, -30.2 | -703.8% (ff, 0.15 fF, 0e6a7a0) | offset | schematic |
| Pump up/down mismatch, code 20 (%) | at most 5 (own row) | 2.04 | 4.03 | 1.84 | -4.4% (crossing passive_low, d3a8021) | cp | schematic |
| Preset settling error after 16 cycles (%) | at most 0.2 (own row) | 0.0011 | 0.056 | 3.7e-05 | +64.6% (crossing cold, 948b627) | preset | schematic |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 17, 0 | |  | +183.3% (tt, 0.15 fF, 0e6a7a0) | logic | RTL in Icarus |

The loop locks at every corner. In the settling run the 100 ps step settles to within 3.0 ps over
the last 20 reference cycles, the transistor runs started in lock count 16 output cycles in every
reference cycle and correct a 20 ps offset the right way, and the model follows the transistor step
run within 10% of the step. With the control logic deciding every step, the model locks in 3.107 µs
at every corner and trims to 5.3, 9.0 and 5.1 MHz of bandwidth with at least 57.3 degrees of phase
margin. The estimated random jitter at tt is 1.46 ps rms.

Still missed and listed in `signoff/pending`: the bandwidth and phase margin over 20 mismatch seeds
(the pump current spreads about 5 to 1, because the bias and pump mirrors run in weak inversion and
the trim sees only the oscillator gain), the static offset at ff (3.53 ps at code 18), and the
seed margin of the offset bench (-1.6 ps at tt, -30.2 ps at ff, where seed 12 sits
53.2 ps from aligned edges against a lag threshold of 23.0 ps). At ff one offset run
(seed 6) still moved after ten warm-up cycles and was repeated with twenty.

![tuning](doc/plots/tuning_tt.png) ![lock](doc/plots/lock_tt.png) ![phase noise](doc/plots/phase_noise_tt.png)

The tuning plot is the ring bench at tt of that run. The lock plot is its loop bench at tt: vctrl of
the settling run, and the divider-to-reference edge error at the PFD pins after the release and the
100 ps step, in the settling run, the transistor step run and the model's repeat of the step run.
The phase noise plot is the model bench's noise budget at tt (an estimate, with flicker from the
BSIM-CMG defaults, because the kit's model cards set no flicker parameters).

### Margins over wire loads and crossings

The Least margin column is the smallest distance to the limit, as a share of the limit, over the three
corners of the CI run above, the wire-load study and the crossings. The study runs are named by their
commit. `make wire-study` reran every bench at tt, ss and ff with 0.30 fF on every local net in place
of 0.15 fF (doc/wire_load_study.rst, commit 866e02c against the CI run of 57601f5, before the two
changes below). `make crossings` ran each block's shortest bench and the model bench at ss with
0.665 V and -40 °C, ff with 0.665 V and 125 °C, and with the passive spread reversed
(doc/crossings.rst). The model, preset, lock_window and cp runs of the crossings were repeated
after the changes, at the commits that doc/crossings.rst names. The model, preset, lock_window and
loop runs at 0.30 fF were repeated as well, at the commits that the Least margin column names;
doc/wire_load_study.rst keeps the runs before the changes. The loop bench at 0.30 fF after the changes (commit 1f97946, which has the circuits of the CI
run) gave lock_flag 0.9998 of vdd or more, lock_phase 0.71, 2.34 and
2.12 ps, and model_error 6.3, 4.4 and 13.5% at tt, ss and ff.

Doubling the wire loads moves one row across its limit at one corner: the offset bench's seed
margin at ss falls from 7.8 to 2.7 ps against at least 5 (the row is missed at tt and ff in any case).
The ring slows by 0.1% to 0.25% a band, the loop's figures move by a few picoseconds and ppm, and the
other missed rows stay missed. At the crossings the ring still holds
4.0 GHz with 8.2% of band margin (hot) and the duty cycle stays within 48.4% to 52.0%. The
pump's up/down mismatch reaches 5.22% at ss with the passive spread at 0.8, where the bias current
rises with 1/rscale, and is listed in `signoff/pending`. At the cold crossing three benches first
stopped on solver warnings where the circuit works (doc/notes/pfd.md, model.md and charge_pump.md);
they now run through there.

The rows with the least margin that were met before the study got design changes. The loop filter is
now 2.2 kΩ, 70 pF and 3 pF (from 2.5 kΩ, 70 pF and 4.4 pF), which brings the least bandwidth margin
from 3.5% to 10.1% and the least phase margin from 51.9 to 57.2 degrees
(doc/notes/loop.md). phase_ok now comes from an output inverter, so it no longer dips by 45 mV at
every write of the lock window's latch, which brings the least margin of lock_flag from 3.8% to
11.1% (doc/notes/pfd.md). The rows with the least margin of all,
the seed rows and the static offset at ff, were missed before the study, have three recorded attempts
each and had no change here.

![tuning at 0.15 fF](doc/plots/tuning_tt.png) ![tuning at 0.30 fF](doc/plots/tuning_wire_tt.png)

The two tuning plots are the ring bench at tt with 0.15 fF (the CI run above) and with 0.30 fF
(make wire-study).

### CPU time

CPU seconds that each bench printed in that run, for its own ngspice processes. signoff runs up to
eight bench-corners side by side, one ngspice process each. The offset bench alone runs its codes and
seeds side by side as well, but starts a further run only while fewer ngspice processes than cores
run on the machine (pllsim/pool.py), so it fills the cores that the short benches leave near the end
of a sign-off run. Its rows come first of the project's own in signoff/pll.toml, so signoff starts it
before the short benches.

The whole `.ci/run` took 3,370 s (56 minutes) on 8 cores, against the 30 minutes that the
specification aims at. signoff's spec check ran for 3,258 s of it. Every bench-corner but one had ended
47 minutes into the check; the loop bench at ff, which signoff started 12 minutes in, ended last,
after 2,563 s. No settling run stopped on a short time step in this run, so none took the 5 ps
repeat (doc/notes/loop.md). The bench-corners held cores for about 6 hours in all, so with all 8
cores busy the check could not have ended much before 45 minutes. A CI of 30 minutes needs cheaper
benches, chiefly the loop, offset and ring benches. The processes on the machine were not counted in
this run.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (calibration, alignment, settling, step, model and lock runs) | 2295 | 2296 | 2305 |
| model (block fits, calibration from reset, seeds; noise budget at tt) | 1057 | 607 | 690 |
| offset (seven codes, 20 seeds) | 1583 | 1449 | 1708 |
| ring (all bands at three control points, NSD ring) | 960 | 1071 | 991 |
| buffer (30 seeds) | 551 | 554 | 573 |

The divider, bias, cp, preset and lock_window benches print no CPU figure. Each is a few short decks.

### The whole transistor loop (make loop-full)

`make -j3 loop-full` ran at commit 57601f5, before the filter and lock flag changes, started in the
last 14 minutes of that commit's CI run: one `signoff sim` of the loop_full bench a corner, the three
corners side by side. It was not run again after the changes. The wire-load study ran it at 0.30 fF
at commit 866e02c, which has the same circuits as 57601f5 (doc/wire_load_study.rst). Each is the
whole PLL on transistors for 600 ns at the transistor runs' 3 ps largest step, from the calibrated
start, with four reference cycles with the pump off, then the release and the 100 ps reference
step. Figures are over the last 20 reference cycles (schematic netlists).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock phase error (ps) | at most 10 | 1.27 | 0.62 | 1.44 |
| Least phase_ok level (share of vdd) | at least 0.9 | 0.948 | 0.945 | 0.951 |
| Output frequency error (ppm) | at most 100 | 8.8 | 9.3 | 1.8 |
| clk_out cycles in every reference cycle | 16 | 16 | 16 | 16 |
| Reference spur (dBc) | at most -33 at ss | -91.8 | -86.8 | -91.3 |
| Supply power (mW) | at most 20 at tt | 3.74 | 2.42 | 5.59 |
| Largest time step (ps) | | 3.00 | 3.00 | 3.00 |
| CPU (s) | | 2998 | 2971 | 3080 |

The whole transistor loop locks at every corner, with 0.6 to 1.4 ps of edge error over the last 20
cycles against the 10 ps of the lock rows, 16 clk_out cycles in every reference cycle and the spur
below -86 dBc. Its figures differ from the two-run scheme's (the settling run gave 0.43, 1.93 and
3.10 ps) but stay on the same side of every limit. At tt the transistor ring ran at 3.99944 GHz in
the cycles with the pump off, 140 ppm under 4.0 GHz, so the step came with a small frequency step:
the edge error overshoots to about 24 ps near 130 ns after the release, against about 12 ps in the
settling run, and is still settling at 600 ns.

![lock, whole transistor loop](doc/plots/lock_full_tt.png)

The plot is the tt run of `make loop-full` above: vctrl and the divider-to-reference edge error at
the PFD pins (schematic).

## How the loop is verified

The whole transistor loop needs about 600 ns to settle the 100 ps reference step, about 3,100 s of
CPU a corner, so the loop bench splits it into runs. Each figure names its run in the bench's log.

| Run | Blocks | Length | Figures |
|---|---|---|---|
| settling | ring and divider as one behavioural block fitted to the loaded transistor ring and divider at that corner, every other block on transistors | 1 µs from the 100 ps step | lock_phase_ps, phase_ok_min |
| lock | all transistors, started in lock | 25 reference cycles, then 5 with the reference 20 ps late | freq_error_ppm, spur_dbc, power_mw, divide_count, correction_ok |
| step | all transistors, from the 100 ps step | 25 reference cycles | the per-cycle error that the model repeats for model_error_pct |

Before the runs the bench does what calibration does at that corner on the loaded transistor ring:
the band nearest 4.0 GHz at mid, the gain between the preset's two taps, the pump code that keeps code
times gain at 40 µA times 4 GHz/V (the product the filter of 2.2 kΩ, 70 pF and 3 pF is designed for),
and the lock voltage. Every run starts from the operating point of bias, pump, filter and preset at
that voltage, with a few reference cycles with the pump off that measure the ring's frequency and
place the reference on the divider's edge. The reference enters through ref_rx with 20 ps edges from
a 200 Ω source, the divider's output passes a copy of ref_rx, every control input comes through
200 Ω, and clk_out drives 50 fF. doc/notes/loop.md has the details, including how far the settling
run's time steps move its figures against a 1 ps step.

The behavioural model (model/) runs the control logic itself. Its oscillator is a phase-domain
Verilog-A model compiled by OpenVAF, with each band's frequency at eight control voltages fitted on the
loaded transistor ring at the bench's corner. The PFD, lock window, pump, filter and preset are ngspice
behavioural blocks whose reset pulse, threshold, pump currents and divider delay are measured on the
transistor cells by the same bench. pll_ctrl runs in Icarus through d_cosim. The model bench takes the
loop from reset release through bias, preset, band search, gain counts, trim and acquisition to
locked, then reports the linear loop's bandwidth and phase margin at the band, code and lock voltage
that the logic reached, with half a reference period of sampling delay (doc/notes/model.md). At tt it
runs the noise budget (doc/notes/noise.md).

## Control logic

pll_ctrl (rtl/, SystemVerilog) brings the loop up from reset, picks the band, trims the pump to the
oscillator gain and reports lock. It runs on the reference clock, except the frequency counter and the
reference watchdog, which run on div4. `make rtl` lints it with Verilator (-Wall) and reads and
synthesises it in Yosys. doc/notes/logic.md describes the sequence and the crossings. The flow bench
takes it through the stock OpenROAD flow for ASAP7 to a routed layout (`make flow`, doc/notes/flow.md).

| Port | Width | Direction | Function |
|---|---|---|---|
| clk_ref | 1 | in | 250 MHz reference from ref_rx |
| rst_n | 1 | in | asynchronous reset, active low |
| div4 | 1 | in | divider's div4 output |
| phase_ok | 1 | in | lock window output |
| bus_en, bus_we | 1 | in | register access in this cycle, and write rather than read |
| bus_addr | 3 | in | register address |
| bus_wdata | 16 | in | write data |
| bus_rdata | 16 | out | read data |
| band | 5 | out | capacitor bank code (a higher code is a slower ring) |
| icp | 6 | out | pump code, 1 µA a step |
| bias_en | 1 | out | bias on |
| pump_en | 1 | out | PFD and pump on, from acquisition |
| hold_low, hold_mid, hold_high | 1 | out | preset of vctrl and C1 to its low tap, vdd/2 or its high tap |
| locked | 1 | out | lock flag |
| loss | 1 | out | sticky loss of lock |
| cal_error | 1 | out | calibration failed |
| busy | 1 | out | calibration or acquisition in progress |

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | control | 0 restart (write 1, reads 0), 1 manual | read, write |
| 1 | manual | 4:0 band, 13:8 pump code | read, write |
| 2 | status | 0 locked, 1 loss (write 1 to clear), 2 cal_error, 3 busy, 11:8 sequencer step | read |
| 3 | trim | 4:0 band, 13:8 pump code, as driven | read |
| 4 | gain_low | 11:0 div4 count over 128 cycles at the low tap | read |
| 5 | gain_high | 11:0 div4 count over 128 cycles at the high tap | read |

The logic bench (benches/logic.py) closes the logic's loops in Icarus around a behavioural loop that
takes the ring's tuning from the ring bench's tables at each corner (tests/cases/logic/, refreshed
with `make logic-tables`). Its cases cover lock at each corner, both end bands and one band beyond
each, calibrations that cannot succeed, the reference stopped for 2 µs, a reset in the band search, a
restart and manual mode through the registers, and an acquisition with the divider leading. A
separate testbench holds reset and counts unknown output bits.

## Running it

Two commands on a fresh machine of the chip image (ngspice 45 with OSDI, xschem, the ASAP7 kit under
`$PDK_ROOT`, and the `signoff` command):

```
make loop-tt        # the typical-corner loop bench; writes doc/plots/lock_tt.png
make check          # netlists, OSDI oscillator, RTL lint, unit tests, then the whole sign-off (the CI job)
```

Outside CI, `make -j3 loop-full` runs the whole transistor loop for 600 ns at the three corners side by side,
`make -j7 wire-study crossings` runs the margin studies (every bench at 0.30 fF of wire load, and each
block's shortest bench and the model at the four crossings, one `signoff sim` a bench and case) and
writes doc/wire_load_study.rst and doc/crossings.rst against the sign-off run in `BASE` (default
build/signoff/pll) and the loop-full runs in `FULL_BASE` (default build), and
`make logic-tables RUN=build/signoff/pll` refreshes the logic bench's tuning tables from a sign-off
run. `make check` installs nothing. `.ci/run` installs the Python packages of `requirements.txt` (numpy,
scipy, matplotlib, pytest) and then calls it.

The sign-off is the machine's `signoff` command, which the project needs and does not ship. It runs
every bench of `signoff/pll.toml` at the typical, slow and fast corners and holds each figure to the
specification's limits in `signoff/pll.limits.toml`, a locked copy that is never edited. Its last line
rules: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells (one block a file) and the device symbols in cells/devices/ |
| spice/ | hand-written levels above the cells: ring, NSD ring, divider, top, and the fitted oscillator of the settling run |
| rtl/ | pll_ctrl and its modules in SystemVerilog |
| model/ | the Verilog-A oscillator, behavioural blocks, the d_cosim wrapper, block fits, linear loop and noise budget |
| benches/ | command benches that signoff runs at each corner, and the logic bench's testbenches |
| pllsim/ | ngspice runner, measurements, ring and loop decks, mismatch seeds, plots |
| tests/ | unit tests of the measurements, runners and model, with their inputs in tests/cases/ |
| doc/ | design review table, design notes, plots |

## Not built yet

Three of the four planted faults and the datasheet are not built yet. Every row that waits on them, and every row still missed, is listed in
`signoff/pending` with its figure and reason, and CI prints that list.
