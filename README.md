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
                      └──────────────── div16 ◄── TSPC ÷2 ×4 ◄──────┼──────── ring tap
                                          div4 │                    │
   bias (weak-inversion beta multiplier) ─► CP, amp                 │
                       pll_ctrl (SystemVerilog, on ref) ── band, icp[5:0], preset, pump_en
```

The datasheet (doc/datasheet.rst) has the pins, the register map, the start-up sequence, every row at
every corner, crossing and wire load, and the power by block.

## Results

Every figure below comes from the whole sign-off that `.ci/run` made on a clean clone of this project
(`signoff run signoff/pll.toml`, commit f09ea88, verdict SIGNOFF OPEN, 1,976 s on 8 cores). The Source
column says where each figure comes from: the schematic netlists on transistors, the behavioural
model (fitted to the schematic netlists at the same corner by the same bench), the RTL, or the routed
layout of the logic. Random jitter is an estimate from simulated sensitivities and device noise. The
datasheet lists every row, the own rows of the divider, bias, preset and lock window benches among them.

| Figure | Limit | tt | ss | ff | Least margin (where, run) | Bench, run | Source |
|---|---|---|---|---|---|---|---|
| Band margin (%) | at least 5 | 11.5 | 13.6 | 15.9 | +63.0% (crossing hot, 866e02c) | ring | schematic |
| Band overlap (%) | at least 5 | 41.4 | 36.7 | 43.8 | +620.4% (crossing hot, 866e02c) | ring | schematic |
| Every band in its intended mode (own row) | 1 | 1 | 1 | 1 | met | ring | schematic |
| FFNSD speed-up over NSD, code 16 (stretch) | at least 1.3 | 1.31 | 1.33 | 1.30 | +0.4% (tt, 0.15 fF, 0e6a7a0) | ring | schematic |
| Duty cycle over 30 mismatch seeds (%) | 45 to 55 | 49.0 to 51.3 | 49.0 to 51.5 | 49.2 to 51.4 | +5.5% (crossing cold, 866e02c) | buffer | schematic |
| Lock phase error, last 20 cycles (ps) | at most 10 | 0.40 | 1.93 | 3.04 | +69.6% (ff, 0.15 fF, 0e6a7a0) | loop, settling run | ring and divider fitted, the rest schematic |
| Least phase_ok level, last 20 cycles (share of vdd) | at least 0.9 (own row) | 1.000 | 1.000 | 1.000 | +11.1% (ff, 0.15 fF, 0e6a7a0) | loop, settling run | ring and divider fitted, the rest schematic |
| Output frequency error (ppm) | at most 100 | 8.1 | 16.9 | 21.7 | +70.4% (ff, 0.30 fF, 1f97946) | loop, lock run | schematic |
| Reference spur (dBc) | at most -33 at ss | -93.2 | -85.7 | -85.0 | +156.0% (ss, 0.30 fF, 1f97946) | loop, lock run | schematic |
| Supply power in lock (mW) | at most 20 at tt | 3.74 | 2.42 | 5.59 | +81.3% (tt, 0.30 fF, 1f97946) | loop, lock run | schematic |
| clk_out cycles in every reference cycle | 16 (own row) | 16 | 16 | 16 | met | loop, lock run | schematic |
| Correction of a 20 ps offset after 5 cycles (ps) | the right sign (own row) | 5.3 | 6.7 | 5.9 | met | loop, lock run | schematic |
| Model against transistors, 25 cycles of the step (% of the step) | at most 20 | 4.7 | 3.6 | 10.4 | +32.7% (ff, 0.30 fF, 1f97946) | loop, step run and its model run | schematic and model |
| Band, pump code, gain at mid (GHz/V) | | 14, 21, 7.61 | 2, 22, 7.43 | 31, 21, 7.71 | | loop, calibration | schematic |
| Band and pump code that the logic chose | | 14, 20 | 2, 22 | 31, 20 | | model | model with the RTL |
| The logic raises locked in the model (own row) | 1 | 1 | 1 | 1 | met | model | model with the RTL |
| Lock time from reset release (µs) | at most 5 | 3.107 | 3.107 | 3.107 | +37.9% (tt, 0.15 fF, 0e6a7a0) | model | model with the RTL |
| Closed-loop bandwidth (MHz) | 4 to 10 | 5.26 | 8.99 | 5.13 | +10.1% (ss, 0.15 fF, 0e6a7a0) | model | model |
| Phase margin (degrees) | at least 50 | 63.1 | 61.3 | 57.3 | +14.4% (ff, 0.30 fF, 1f97946) | model | model |
| Bandwidth over 20 mismatch seeds (MHz) | 4 to 10 (own rows) | 1.75 to 12.07 | 3.40 to 14.47 | 1.48 to 14.15 | -77.6% (crossing cold, 948b627) | model | model, pump currents from the schematic |
| Least phase margin over 20 seeds (degrees) | at least 50 (own row) | 44.8 | 53.9 | 28.7 | -42.8% (ff, 0.30 fF, 1f97946) | model | model, pump currents from the schematic |
| Random jitter, 1 to 100 MHz (ps rms, estimate) | at most 4 at tt | 1.46 | | | +63.4% (tt, 0.15 fF, 0e6a7a0) | model, noise budget | model and schematic |
| Static offset at the trimmed code (ps) | | 0.07 | 1.37 | 2.56 | | offset | schematic |
| Static offset, worst of the trimmed code and three either side (ps) | at most 3 (own row) | 0.82 | 1.69 | 3.53 | -17.7% (ff, 0.15 fF, 0e6a7a0) | offset | schematic |
| Worst static offset over 20 seeds, and its distance to the lock window's edge (ps) | distance at least 5 (own row) | 28.5, -1.5 | 25.3, 6.7 | 53.9, -30.8 | -703.8% (ff, 0.15 fF, 0e6a7a0) | offset | schematic |
| Pump up/down mismatch, code 20 (%) | at most 5 (own row) | 2.04 | 4.03 | 1.84 | -4.4% (crossing passive_low, d3a8021) | cp | schematic |
| Preset settling error after 16 cycles (%) | at most 0.2 (own row) | 0.0011 | 0.056 | 3.7e-05 | +64.6% (crossing cold, 948b627) | preset | schematic |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 17, 0 | | | +183.3% (tt, 0.15 fF, 0e6a7a0) | logic | RTL in Icarus |
| Logic setup slack at the slow and fast corners, 5% derate (ns) | at least 0 | 0.018, 0.282 | | | met | flow | routed layout of the logic |
| Logic hold slack at the slow and fast corners, 5% derate (ns) | at least 0 | 0.036, 0.024 | | | met | flow | routed layout of the logic |
| Derate read back from the timer (%), detailed-route violations | at least 5, 0 | 5, 0 | | | met | flow | routed layout of the logic |

The loop locks at every corner. In the settling run the 100 ps step settles to within 3.0 ps over
the last 20 reference cycles, the transistor runs started in lock count 16 output cycles in every
reference cycle and correct a 20 ps offset the right way, and the model follows the transistor step
run within 10.4% of the step. With the control logic deciding every step, the model locks in 3.107 µs
at every corner and trims to 5.3, 9.0 and 5.1 MHz of bandwidth with at least 57.3 degrees of phase
margin. The estimated random jitter at tt is 1.46 ps rms. The control logic closes timing on its
routed layout at both corners with 17.6 ps of setup slack at the slow corner (the 12-bit counter on
div4, timed at 2 GHz) and no route violations (doc/notes/flow.md). Its flow and logic bench figures
are at tt alone because no corner of the analog sign-off bears on them.

Still missed and listed in `signoff/pending`, each with three recorded attempts
(doc/notes/charge_pump.md): the bandwidth and phase margin over 20 mismatch seeds (the pump current
spreads about 5 to 1, because the bias and pump mirrors run in weak inversion and the trim sees only
the oscillator gain), the static offset at ff (3.53 ps at code 18), and the seed margin of the
offset bench (-1.5 ps at tt, -30.8 ps at ff, where seed 12 sits 53.9 ps from aligned edges against a
lag threshold of 23.0 ps). The pump's up/down mismatch at the passive_low crossing (5.22%, one
recorded attempt) is listed there too. At ff one offset run still moved after ten warm-up cycles and was repeated with twenty.

![tuning](doc/plots/tuning_tt.png) ![lock](doc/plots/lock_tt.png) ![phase noise](doc/plots/phase_noise_tt.png)
![logic layout](doc/plots/logic_layout.png)

The tuning plot is the ring bench at tt of that run. The lock plot is its loop bench at tt: vctrl of
the settling run, and the divider-to-reference edge error at the PFD pins after the release and the
100 ps step, in the settling run, the transistor step run and the model's repeat of the step run.
The phase noise plot is the model bench's noise budget at tt (an estimate, with flicker from the
BSIM-CMG defaults, because the kit's model cards set no flicker parameters). The layout is the
flow bench's routed pll_ctrl from that run (about 28 by 28 µm, metal 1 to 5).

The Least margin column is the smallest distance to the limit, as a share of the limit, over the
three corners of a clean-clone CI run, the wire-load study (every bench at 0.30 fF on every local
net, `make wire-study`, doc/wire_load_study.rst) and the crossings (each block's shortest bench and
the model at ss with 0.665 V and -40 °C, ff with 0.665 V and 125 °C, and with the passive spread
reversed, `make crossings`, doc/crossings.rst). Each names its run by commit. The loop filter
(doc/notes/loop.md) and the lock window's output inverter (doc/notes/pfd.md) were changed after the
wire-load study to raise the rows with the least margin that were met, and the model, preset,
lock_window and loop benches were repeated at 0.30 fF after those changes, at the commits that the
column names. The rows with the least margin of all, the seed rows and the static offset at ff, have
three recorded attempts each (doc/notes/charge_pump.md).

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. It must turn a
passing item into a failing one, and a bench that crashes under it does not count.

| Fault | Patch | Item it fails | Figure with the fault | Bench CPU with the fault (s) |
|---|---|---|---|---|
| One ring stage takes Mp and Mf from node k-2 | feedforward_tap.patch (spice/ring.spice) | ring_mode | mode_ok 0 at tt, ss and ff (the ring does not oscillate) | 9, 10, 4 |
| The pump's source mirror at half size | half_source_mirror.patch (cells/cp.sch) | model_lock | locked 0 at tt, ss and ff | 252, 237, 268 |
| The band search keeps a bit on the wrong side | search_bit.patch (rtl/band_search.sv) | logic_bench | 12 failures | none printed |
| The clock period written in ns in the ps constraints | period_units.patch (flow/pll_ctrl.sdc) | setup_slack_slow | -1.310 ns | 694 |

In that run every fault turned its item from pass to fail. The faults check took 695 s after the spec
check. The ring and model benches report a ring that does not oscillate and a loop that never locks
as failing figures rather than stopping, and they leave out the figures that need a working ring or
a lock point (doc/notes/ring.md, doc/notes/model.md).

## CPU time

CPU seconds that each bench printed in that run, for its own processes (the loop bench's and the model
bench's totals where they print one). signoff runs up to eight bench-corners side by side, one
ngspice process each. The offset bench alone also runs its codes and seeds side by side, but starts
a further run only while fewer ngspice processes than cores run on the machine (pllsim/pool.py).

The whole `.ci/run` took 1,976 s on 8 cores (170 minutes of user CPU): 1,231 s for the spec check and
695 s for the faults, which signoff plants after it and runs side by side, then the rest for the
build and the unit tests. The earlier clean-clone run of commit 0e6a7a0 took 3,370 s, with
18,690 s of CPU in the loop, model, offset, ring and buffer benches against 7,619 s here. Their decks
differ only in the ring's load supply, so the two runs' machines differed in speed, and CPU figures
compare only within one run. Within this run the flow (546 s) and the faulted benches (1,474 s) add
2,020 s, 25% on top of the 8,209 s of the simulation benches. The specification asks for both, so
they stay. The flow of the faulted constraints is the longest of the faults, and the loop bench at
tt (890 s) takes the most CPU of any bench-corner of the spec check.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (calibration, alignment, settling, step, model and lock runs) | 890 | 886 | 845 |
| offset (seven codes, 20 seeds) | 582 | 540 | 640 |
| model (block fits, calibration from reset, seeds; noise budget at tt) | 494 | 302 | 326 |
| ring (all bands at three control points, NSD ring) | 470 | 506 | 453 |
| buffer (30 seeds) | 237 | 221 | 229 |
| preset | 82 | 83 | 82 |
| lock_window | 47 | 48 | 47 |
| divider | 22 | 57 | 30 |
| bias | 29 | 30 | 30 |
| cp | 1 | 1 | 2 |
| flow (once) | 546 | | |
| logic (once) | none printed | | |
| faults: ring, model, flow (logic prints none) | 9 + 252 + 694 | 10 + 237 | 4 + 268 |

## Running it

Two commands on a fresh machine of the chip image (ngspice 45 with OSDI, xschem, the ASAP7 kit under
`$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME`, and the `signoff` command):

```
make loop-tt        # the typical-corner loop bench; writes doc/plots/lock_tt.png
make check          # netlists, OSDI oscillator, RTL lint, unit tests, then the whole sign-off (the CI job)
```

The sign-off is the machine's `signoff` command, which the project needs and does not ship. It runs
every bench of `signoff/pll.toml` at the typical, slow and fast corners, holds each figure to the
specification's limits in `signoff/pll.limits.toml` (a locked copy that is never edited) and plants
the faults. Its last line rules: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints. `make check` installs
nothing. `.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib,
pytest) and then calls it.

Outside CI:

| Target | What it runs |
|---|---|
| `make flow` | the logic's OpenROAD flow into build/flow, then doc/plots/logic_layout.png |
| `make datasheet RUN=... SOURCE=...` | doc/datasheet.rst from a whole sign-off run and the two study documents |
| `make -j3 loop-full` | the whole transistor loop for 600 ns at the three corners side by side (doc/notes/loop.md) |
| `make -j7 wire-study crossings` | the margin studies, one `signoff sim` a bench and case, against the sign-off run in `BASE` |
| `make logic-tables RUN=...` | the logic bench's tuning tables from a sign-off run's ring bench |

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
