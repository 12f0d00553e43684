# 4.0 GHz FFNSD ring PLL on ASAP7

This is the forwarded-clock PLL of a chiplet die-to-die link. It multiplies a 250 MHz reference by 16 in
an integer-N charge-pump loop and drives a 4.0 GHz clock into 50 fF, from 0.7 V ±5% over -40 to 125 °C,
on the ASAP7 predictive FinFET models. The analog part is a pre-layout design, so its figures come from
schematic netlists. The control logic goes through the stock OpenROAD flow to a routed layout.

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
                      └──────────────── div16 ◄── TSPC ÷2 ×4 ◄──────┼── buffer ◄── ring tap
                                          div4 │                    │
   bias (weak-inversion beta multiplier) ─► CP, amp                 │
                       pll_ctrl (SystemVerilog, on ref) ── band, icp[5:0], preset, pump_en
```

The datasheet (doc/datasheet.rst) has the pins, the register map, the start-up sequence, every row at
every corner, crossing and wire load, and the power by block.

## Results

Every figure below comes from the whole sign-off that `.ci/run` made on a clean clone of this project
(`signoff run signoff/pll.toml`, commit f4b1295, 4,559 s under `taskset -c 0,1`). Its verdict is SIGNOFF
OPEN only because the rows of the modes beyond the specification are not built yet (Open items, below).
The Source column says where each figure comes from: the schematic netlists on transistors, the
behavioural model (fitted to the schematic netlists at the same corner by the same bench), the linear
loop computed from simulated values, the RTL, or the routed layout of the logic. Random jitter is an
estimate from simulated sensitivities and device noise, with the reference path's part estimated by
hand. The Least margin column is the smallest distance to the limit, as a share of the limit, over
the corners of that run, the wire-load study and the crossings, and it names the run of each entry
("this run" is the run of f4b1295). doc/notes/signoff.md says how these were taken and which studies
were not repeated on the latest decks. The datasheet lists every row, the own rows of the divider,
bias, preset and lock window benches among them.

| Figure | Limit | tt | ss | ff | Least margin (where, run) | Bench, run | Source |
|---|---|---|---|---|---|---|---|
| Band margin (%) | at least 5 | 11.5 | 13.6 | 15.8 | +63.0% (crossing hot, 866e02c) | ring | schematic |
| Band overlap (%) | at least 5 | 41.4 | 36.7 | 43.8 | +620.4% (crossing hot, 866e02c) | ring | schematic |
| Every band in its intended mode (own row) | 1 | 1 | 1 | 1 | met | ring | schematic |
| FFNSD speed-up over NSD, code 16 (stretch) | at least 1.3 | 1.31 | 1.33 | 1.30 | +0.4% (tt, this run) | ring | schematic |
| Duty cycle over 30 mismatch seeds (%) | 45 to 55 | 49.0 to 51.3 | 49.0 to 51.6 | 49.1 to 51.4 | +5.5% (crossing cold, 866e02c) | buffer | schematic |
| Bands whose first divider stage does not halve the ring, vctrl at vdd/2 (own rows) | 0, also at the hot crossing | 0 | 0 | 0 | met; 0 at the hot crossing (this run) | ring_divider | schematic |
| Lock phase error, last 20 cycles (ps) | at most 10 | 2.00 | 1.27 | 1.49 | +80.0% (tt, this run) | loop, settling run | ring and divider fitted, the rest schematic |
| Least phase_ok level, last 20 cycles (share of vdd) | at least 0.9 (own row) | 1.000 | 1.000 | 1.000 | +11.1% (ff, this run) | loop, settling run | ring and divider fitted, the rest schematic |
| Output frequency error (ppm) | at most 100 | 3.9 | 31.3 | 1.3 | +68.7% (ss, this run) | loop, lock run | schematic |
| Reference spur (dBc) | at most -33 at ss | -88.6 | -85.9 | -84.9 | +160.3% (ss, this run) | loop, lock run | schematic |
| Supply power in lock (mW) | at most 20 at tt | 3.79 | 2.45 | 5.66 | +81.0% (tt, this run) | loop, lock run | schematic |
| clk_out cycles in every reference cycle | 16 (own row) | 16 | 16 | 16 | met | loop, lock run | schematic |
| Correction of a 20 ps offset after 5 cycles (ps) | the right sign (own row) | 6.2 | 5.5 | 7.4 | met | loop, lock run | schematic |
| Model against transistors, 25 cycles of the step (% of the step) | at most 20 | 1.6 | 1.0 | 2.4 | +87.8% (ff, this run) | loop, step run and its model run | schematic and model |
| Band and pump code of the loop bench's calibration | | 14, 23 | 2, 17 | 31, 28 | | loop, calibration | schematic, code from pllsim/trim.py |
| Band, pump code and resistor step that the logic chose, and M from pllsim/trim.py | | 14, 22, 0, 61 | 2, 16, 1, 78 | 31, 27, 0, 50 | | model | model with the RTL |
| The logic raises locked in the model (own row) | 1 | 1 | 1 | 1 | met | model | model with the RTL |
| Lock time from reset release (µs) | at most 5 | 3.559 | 3.555 | 3.427 | +27.1% (crossing cold, bf98ed7) | model | model with the RTL |
| Closed-loop bandwidth (MHz) | 4 to 10 | 6.29 | 7.24 | 7.30 | +27.0% (ff, this run); 6.03 at the hot crossing (bf98ed7) | model | model, linear loop from simulated band, code, resistor step, lock voltage and pump current |
| Phase margin (degrees) | at least 50 | 63.7 | 62.9 | 61.0 | +22.0% (ff, this run) | model | model, linear loop from simulated values |
| Bandwidth over 20 mismatch seeds, each trimmed (MHz) | 4 to 10 (own rows) | 5.54 to 6.95 | 6.94 to 7.94 | 6.64 to 8.75 | +12.5% (ff, this run); 5.09 at the hot crossing (bf98ed7) | model | model, pump currents from the schematic |
| Least phase margin over 20 seeds (degrees) | at least 50 (own row) | 63.4 | 62.1 | 60.3 | +20.6% (ff, this run) | model | model, pump currents from the schematic |
| Random jitter, 1 to 100 MHz (ps rms, estimate) | at most 4 at tt | 1.35 | | | +66.3% (tt, this run) | model, noise budget | schematic device noise (ring by impulse sensitivity) through the linear loop, reference path by hand |
| The same with the ring's white part from the transient-noise run (ps rms, estimate) | | 1.37 | | | | model, noise budget and transient-noise check | as above, ring white part from a seeded transient of the schematic ring |
| Ring white phase noise, transient-noise run against the estimate | 0.5 to 2 at tt (own row) | 1.15 | | | +42.7% (tt, this run) | model, transient-noise check | schematic, both estimates |
| Static offset from the pump's up/down ratio at the chosen code (ps) | at most 3 (own row) | 0.25 | 0.74 | 0.02 | +75.3% (ss, this run) | model | model, pump currents from the schematic |
| Static offset from the nominal pump's up/down ratio, worst over codes 1 to the trim's ceiling (ps) | at most 3 (own row) | 0.67 | 2.46 | 0.44 | +18.1% (ss, this run) | pump_fit | model's pump and PFD fits |
| Static offset at the trimmed code (ps) | | 1.22 | 0.65 | 0.58 | | offset | schematic |
| Static offset, worst of the trimmed code and three either side (ps) | at most 3 (own row) | 1.32 | 0.78 | 0.72 | +55.9% (tt, this run); crossings not rerun | offset | schematic |
| Worst static offset over 20 seeds, and its distance to the lock window's edge (ps) | distance at least 5 (own row) | 7.24, 29.8 | 8.37, 32.8 | 5.60, 29.4 | +489% (ff, this run); crossings not rerun | offset | schematic |
| Pump up/down mismatch, code 20 and the trim's ceiling code (%) | at most 5 (own row) | 1.25 | 3.32 | 0.93 | -1.8% (crossing passive_low, cells of this run) | cp | schematic |
| Trim ceiling, highest code with I × R at most 60 mV | | 23 | 17 | 30 | | cp | schematic |
| Pump current spread over 20 seeds, sigma of ln I (%) | at most 20 (own row) | 6.76 | 4.83 | 8.77 | +54.8% (crossing passive_high, ae026e8) | cp | schematic |
| Pump up/down spread over 20 seeds, sigma (%) | at most 10 (own row) | 5.58 | 3.89 | 7.19 | +25.9% (crossing passive_high, ae026e8) | cp | schematic |
| Lock window threshold, divider leading and lagging (ps) | 10 in, 50 out (own rows) | 37, 36 | 41, 40 | 35, 34 | met | lock_window | schematic |
| Preset settling error after 16 cycles (%) | at most 0.2 (own row) | 0.0012 | 0.057 | 4.4e-05 | +64.6% (crossing cold, 948b627) | preset | schematic |
| Filter resistor error over its eight steps, and leakage of its off branches into C1 (%, nA) | at most 0.5, at most 1 (own rows) | 0.23, 0.44 | 0.25, 0.28 | 0.22, 0.77 | +22.7% (ff, e72d7d5) | preset | schematic |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 37, 0 | | | +517% (tt, 31cd6bc) | logic | RTL in Icarus |
| Logic setup slack at the slow and fast corners, 5% derate (ns) | at least 0 | 0.052, 0.296 | | | met | flow | routed layout of the logic |
| Logic hold slack at the slow and fast corners, 5% derate (ns) | at least 0 | 0.042, 0.028 | | | met | flow | routed layout of the logic |
| Logic setup and hold slack of the synthesised netlist, slow and fast corners, 5% derate, ideal clocks (ns) | at least 0 (own rows) | 0.037, 0.282; 0.035, 0.029 | | | met | synth_timing | synthesised logic, no wires |
| Derate read back from the timer (%), detailed-route violations | at least 5, 0 | 5, 0 | | | met | flow | routed layout of the logic |

## Running it

Two commands on a fresh machine of the chip image (ngspice 45 with OSDI, xschem, the ASAP7 kit under
`$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME`, and the `signoff` command):

```
make loop-tt        # the spec check of every bench at every corner, then doc/plots/lock_tt.png from its loop bench at tt
make check          # netlists, OSDI oscillator, RTL lint, unit tests, then the whole sign-off (the CI job)
```

The sign-off is the machine's `signoff` command, which the project needs and does not ship. It runs
every bench of `signoff/pll.toml` at the typical, slow and fast corners, holds each figure to the
specification's limits in `signoff/pll.limits.toml` (a locked copy that is never edited) and plants
the faults. Its last line rules: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints, and it exits 0. A missed row
that is not listed ends `SIGNOFF FAIL` and exits 1. `make check` installs nothing. `.ci/run` installs
the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, and pytest-xdist, which
runs the unit tests on every core of the CPU mask) and then calls it.

`make loop-tt` runs `signoff run signoff/pll.toml --only spec --out build/spec_check`, the spec check
alone. It reads `signoff/pending` in the same way, so it ends `SIGNOFF PARTIAL` and exits 0 while only
the listed rows fail, and `SIGNOFF FAIL` with exit 1 when any other row is missed. It writes to a
folder of its own because `signoff run` empties its output folder first, and the default one holds the
whole sign-off (build/signoff/pll). We use the spec check rather than `signoff sim signoff/pll.toml
loop --corner tt` because `--only` selects whole checks, never one bench or corner, and `signoff sim`
holds a bench to every row it measures, pending or not. That bench alone took 874 s of CPU at tt in the
two-core run of f4b1295, but it exits 1 until the fractional-N mode prints frac_spur. The spec check
took 4,314 s on two cores in the clean-clone run of f4b1295 and 1,548 s on eight in that of 38fe7bc.

## Lock, trim and mismatch

The loop locks at every corner. In the settling run the 100 ps step settles to within 2.0 ps over
the last 20 reference cycles, the transistor runs started in lock count 16 output cycles in every
reference cycle and correct a 20 ps offset the right way, and the model follows the transistor step
run within 2.4% of the step. With the control logic deciding every step, the model locks in 3.43 to
3.56 µs and trims to 6.3, 7.2 and 7.3 MHz of bandwidth with at least 61.0 degrees of phase margin.
The random jitter at tt is 1.35 ps rms by the noise budget and 1.37 ps with the ring's white part
taken from a seeded transient-noise run of the ring, which reads that level 1.15 times the budget's. Both
are estimates from the model bench of the run of f4b1295, and the ring's flicker part is not yet resolved by the
transient (doc/notes/noise.md). The control logic closes timing on its routed
layout at both corners with 52 ps of setup slack at the slow corner (the div4 counters, timed at
2 GHz) and no route violations (doc/notes/flow.md). Its flow and logic bench figures are at tt alone
because no corner of the analog sign-off bears on them.

The trim sets what the bandwidth follows, Kvco × Icp × R (doc/notes/logic.md). After the band search
and two gain counts of 64 cycles, the filter is preset to mid at the probe code 14 and then left
floating while the logic forces the pump through the PFD's force inputs: down for 32 reference
cycles, then up, down, up, down and up for 64 each. The div4 edges of the second, third, fifth and
sixth windows are counted with the sign of their direction, so the count M (about 50 to 80) reads
the step through R and the capacitors' ramp cancels. The code is round(1359 / M), the one that holds
Kvco × I × R at 4.338e8 Hz (6.4 MHz at tt), under a ceiling that holds I × R0 to 60 mV, the pump's
headroom. Where that ceiling binds, the filter resistor takes the smallest of eight steps (R0 × 14 /
(14 − s), up to twice R0) whose rounded code fits under it (doc/notes/filter.md). At tt, ff and the
cold crossing the nominal part stays at step 0. At ss its count sits at the ceiling's threshold, and
in the run of f4b1295 the logic takes step 1 with code 16, while pllsim/trim.py, whose codes the loop
bench's transistor runs take, gives step 0 with code 17. At the hot crossing (Kvco 5.4 GHz/V
at lock) it takes step 4 with code 16 and locks at 6.03 MHz and 62.9 degrees, against 4.90 MHz and
56.6 degrees at code 17 before, and at passive_low step 2 with 6.35 MHz (model bench, one run a
crossing at bf98ed7). Acquisition then ends on the lock detector with a time-out of 384 cycles. Each
mismatch seed trims its own code and step in the model bench. Over seeds 1 to 200 the bandwidth's
mean ± 3 sigma lies inside 4.5 to 9 MHz at tt, ss and the four crossings (4.55 to 7.46 MHz at the
hot crossing), but not at ff, where it reaches 9.59 MHz and seed 144 trims to 10.11 MHz, because the
count's windows drift with the pump's up/down difference onto the flatter part of the ring's curve
(doc/notes/yield.md, doc/notes/logic.md). A reference fault (the
watchdog, or a period check of the div4 cycles in each two reference cycles, which finds a 40 ns gap)
repeats the count step that saw it, and the fourth fault parks the loop with cal_error and the
ref_fault bit. The registers add the loop-gain count M, the resistor step and the fault count with
the ceiling (the register table is in doc/notes/logic.md and the datasheet).

The bias and pump are built for the specified 10 mV sigma of threshold mismatch on every device. The
bias runs at K = 64 with degenerated mirrors, the code legs are unit instances on a degenerated
reference of their own, the five pump mirrors are 32 instances over 1.2 kΩ each, and the amplifier's
input pair is 32 instances a side (doc/notes/charge_pump.md). Over 20 seeds the pump current at code
21 spreads by a sigma of 4.8 to 8.8% and its up/down ratio by 3.9 to 7.2%, and the static offset of
every seed lies at least 29.4 ps inside the lock window. The window samples only the part of the
pump pulse that one of up and dn covers, so its threshold (34 to 41 ps over the corners) no longer
follows the reset overlap (doc/notes/pfd.md). Every bench that holds the bias starts from an
operating point solved and judged in the same run (pllsim/operating_point.py).

## Open items

Still missed and listed in `signoff/pending`: the pump's up/down mismatch at code 20 at the
passive_low crossing (5.09%, where the bias current follows 1/rscale, against 4.15% at the ceiling
code 17 that the trim may choose there). The logic bench case gap_100ns_search, a listed miss
before the filter resistor trim, now passes (doc/notes/logic.md).

Integer N = 16 is the specified mode. The modes beyond it (integer N 14 to 18, fractional N,
spread spectrum and fast relock from standby) have their limits in `signoff/modes.limits.toml`, a
locked copy that `signoff/pll.toml` includes beside the specification's. None of them is built yet,
so each of their 18 rows stands in `signoff/pending` and the sign-off ends OPEN, not PASS.

## Plots

![tuning](doc/plots/tuning_tt.png) ![lock](doc/plots/lock_tt.png) ![phase noise](doc/plots/phase_noise_tt.png)
![logic layout](doc/plots/logic_layout.png)

The tuning plot is the ring bench at tt and the lock plot the loop bench at tt of the run of
f4b1295: vctrl of the settling run, and the divider-to-reference edge error at the PFD pins after the
release and the 100 ps step, in the settling run, the transistor step run and the model's repeat of
the step run. The other two are from the clean-clone CI run of commit 8cf283f, whose figures the run
of b2eb63a repeats within the tolerances that the notes state, and were not made again since. The
phase noise plot is the model bench's noise budget at tt (an estimate, with flicker from the
BSIM-CMG defaults, because the kit's model cards set no flicker parameters). The layout is the flow
bench's routed pll_ctrl from that run (metal 1 to 5, 4,086 cells).

## Margins and faults

The least margins take in the wire-load study (doc/wire_load_study.rst, every bench at 0.30 fF on
every local net) and the crossings of supply, temperature and passive spread (doc/crossings.rst).
Neither study has been repeated in full on the latest cells and decks, and doc/notes/signoff.md lists
what was rerun. The sign-off also plants four faults from tests/faults/ (a ring stage's feed-forward tap,
a half-size pump source mirror, a band search bit and the constraint period's unit), and each must
turn a passing item into a failing one. The OPEN verdict of the run of f4b1295 means that every one
did. doc/notes/signoff.md gives the item that each fails and its figure.

## CPU time

A machine of this project may have only two cores, and CI has 120 minutes on it. The clean-clone
`.ci/run` of f4b1295 took 4,559 s under `taskset -c 0,1` (spec check 4,314 s, faults 108 s, tests and
build 137 s), and that of 38fe7bc, whose benches differ only in the model's repeat of the step run,
1,685 s on all eight cores of the machine (1,548, 68 and about 70 s), an AMD EPYC with one thread a
core, an empty HOME and nothing else running. The table gives the CPU seconds that each bench of those
runs printed for its own processes and the wall seconds of each bench-corner. doc/notes/cpu.md has how
they were taken, the earlier runs and what changed in each bench.

The ring divider bench runs 32 bands from a supply ramp at each corner and once more at the hot
crossing (ff, 0.665 V, 125 °C), about 150 s of CPU a run, 615 s in all on two cores. The flow bench
took 982 s of CPU on two cores, against 656 s in the run of b2eb63a, since the filter resistor trim's
compares made the routed logic larger. The model's step run now runs twice (doc/notes/loop.md), a few
seconds more at each corner.

| Bench | CPU, 2 cores (s) | Wall, 2 cores (s) | CPU, 8 cores (s) | Wall, 8 cores (s) |
|---|---|---|---|---|
| loop, tt / ss / ff | 874 / 903 / 1,273 | 853 / 1,024 / 1,027 | 1,003 / 993 / 1,447 | 925 / 681 / 1,045 |
| offset | 610 / 572 / 748 | 461 / 448 / 679 | 713 / 629 / 867 | 697 / 669 / 737 |
| model | 397 / 257 / 183 | 407 / 245 / 202 | 442 / 274 / 196 | 576 / 334 / 202 |
| ring_divider, tt / ss / ff / hot crossing | 157 / 163 / 146 / 151 | 167 / 191 / 154 / 179 | 172 / 170 / 185 / 165 | 206 / 199 / 231 / 197 |
| ring | 106 / 110 / 98 | 106 / 110 / 102 | 105 / 109 / 104 | 114 / 118 / 113 |
| buffer | 77 / 75 / 80 | 86 / 59 / 72 | 76 / 74 / 91 | 94 / 92 / 125 |
| lock_window; bias; preset; cp; divider | 60 / 54 / 64; 9 to 13; 4 to 5; 27 / 22 / 32; 21 / 57 / 30 | 61 / 55 / 72; 9 to 13; 4 to 5; 27 / 22 / 31; 21 / 57 / 30 | 56 / 50 / 65; 8 to 12; 3 to 4; 27 / 19 / 27; 23 / 63 / 36 | 65 / 58 / 84; 10 to 15; 4 to 6; 36 / 24 / 32; 31 / 95 / 61 |
| pump_fit | 34 / 28 / 27 | 29 / 26 / 25 | 30 / 29 / 29 | 32 / 37 / 33 |
| flow (once) | 982 | 1,333 | 1,112 | 1,338 |
| synth_timing (once) | 23 | 24 | 26 | 40 |
| logic (once) | none printed | 186 | none printed | 140 |
| faults | 108 in all |  | 68 in all |  |

## Other targets

| Target | What it runs |
|---|---|
| `make flow` | the logic's OpenROAD flow into build/flow, then doc/plots/logic_layout.png |
| `make datasheet RUN=... SOURCE=...` | doc/datasheet.rst from a whole sign-off run and the two study documents |
| `make noise-transient` | the ring's transient-noise run at the lock point (4 seeds of 2000 cycles, white and flicker) against the noise budget (doc/notes/noise.md) |
| `make -j3 loop-full` | the whole transistor loop for 600 ns at the three corners side by side (doc/notes/loop.md) |
| `make -j7 wire-study crossings` | the margin studies, one `signoff sim` a bench and case, against the sign-off run in `BASE` |
| `make logic-tables RUN=...` | the logic bench's tuning tables from a sign-off run's ring bench |
| `make -j8 yield` | the cp, model, buffer (seeds 1 to 200) and offset (1 to 60) benches at the three corners, and their seed distributions in doc/notes/yield.md (generated) |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells (one block a file) and the device symbols in cells/devices/ |
| spice/ | hand-written levels above the cells: ring, NSD ring, divider, top, and the fitted oscillator of the settling run |
| rtl/ | pll_ctrl and its modules in SystemVerilog |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints, and the layout plot |
| model/ | the Verilog-A oscillator, behavioural blocks, the d_cosim wrapper, block fits, linear loop and noise budget |
| benches/ | command benches that signoff runs, and the logic bench's testbenches |
| pllsim/ | ngspice runner, measurements, ring and loop decks, mismatch seeds, plots, study and datasheet generators |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, margin studies, design notes (doc/notes/, one a block) and plots |
