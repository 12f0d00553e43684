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
(`signoff run signoff/pll.toml`, commit b2eb63a, 3,977 s under `taskset -c 0,1`). Its verdict is SIGNOFF
OPEN only because the rows of the modes beyond the specification are not built yet (below). The Source
column says where each figure comes from: the schematic netlists on transistors, the behavioural
model (fitted to the schematic netlists at the same corner by the same bench), the linear loop computed
from simulated values, the RTL, or the routed layout of the logic. Random jitter is an estimate from
simulated sensitivities and device noise, with the reference path's part estimated by hand. The
datasheet lists every row, the own rows of the divider, bias, preset and lock window benches among them.

| Figure | Limit | tt | ss | ff | Least margin (where, run) | Bench, run | Source |
|---|---|---|---|---|---|---|---|
| Band margin (%) | at least 5 | 11.5 | 13.6 | 15.9 | +63.0% (crossing hot, 866e02c) | ring | schematic |
| Band overlap (%) | at least 5 | 41.4 | 36.7 | 43.8 | +620.4% (crossing hot, 866e02c) | ring | schematic |
| Every band in its intended mode (own row) | 1 | 1 | 1 | 1 | met | ring | schematic |
| FFNSD speed-up over NSD, code 16 (stretch) | at least 1.3 | 1.31 | 1.33 | 1.30 | +0.4% (tt, 0.15 fF, 0e6a7a0) | ring | schematic |
| Duty cycle over 30 mismatch seeds (%) | 45 to 55 | 49.0 to 51.3 | 49.0 to 51.6 | 49.2 to 51.4 | +5.5% (crossing cold, 866e02c) | buffer | schematic |
| Lock phase error, last 20 cycles (ps) | at most 10 | 1.97 | 1.37 | 1.46 | +80.3% (tt, this run) | loop, settling run | ring and divider fitted, the rest schematic |
| Least phase_ok level, last 20 cycles (share of vdd) | at least 0.9 (own row) | 1.000 | 1.000 | 1.000 | +11.1% (ff, this run) | loop, settling run | ring and divider fitted, the rest schematic |
| Output frequency error (ppm) | at most 100 | 3.9 | 34.2 | 0.7 | +65.8% (ss, this run) | loop, lock run | schematic |
| Reference spur (dBc) | at most -33 at ss | -88.0 | -86.3 | -86.3 | +161.5% (ss, this run) | loop, lock run | schematic |
| Supply power in lock (mW) | at most 20 at tt | 3.79 | 2.44 | 5.65 | +81.1% (tt, this run) | loop, lock run | schematic |
| clk_out cycles in every reference cycle | 16 (own row) | 16 | 16 | 16 | met | loop, lock run | schematic |
| Correction of a 20 ps offset after 5 cycles (ps) | the right sign (own row) | 6.2 | 5.5 | 7.4 | met | loop, lock run | schematic |
| Model against transistors, 25 cycles of the step (% of the step) | at most 20 | 6.1 | 4.5 | 12.9 | +35.3% (ff, this run) | loop, step run and its model run | schematic and model |
| Band and pump code of the loop bench's calibration | | 14, 23 | 2, 17 | 31, 28 | | loop, calibration | schematic, code from pllsim/trim.py |
| Band, pump code and loop-gain count M that the logic chose and read | | 14, 22, 61 | 2, 17, 76 | 31, 28, 50 | | model | model with the RTL |
| The logic raises locked in the model (own row) | 1 | 1 | 1 | 1 | met | model | model with the RTL |
| Lock time from reset release (µs) | at most 5 | 3.571 | 3.523 | 3.431 | +27.4% (crossing hot, af58b9b) | model | model with the RTL |
| Closed-loop bandwidth (MHz) | 4 to 10 | 6.31 | 7.12 | 7.56 | +22.5% (crossing hot, af58b9b) | model | model, linear loop from simulated band, code, lock voltage and pump current |
| Phase margin (degrees) | at least 50 | 63.7 | 63.3 | 61.2 | +13.2% (crossing hot, af58b9b) | model | model, linear loop from simulated values |
| Bandwidth over 20 mismatch seeds, each trimmed (MHz) | 4 to 10 (own rows) | 5.56 to 6.97 | 6.46 to 8.27 | 6.64 to 8.74 | +7.3% (crossing hot, af58b9b) | model | model, pump currents from the schematic |
| Least phase margin over 20 seeds (degrees) | at least 50 (own row) | 63.4 | 62.2 | 60.3 | +8.7% (crossing hot, af58b9b) | model | model, pump currents from the schematic |
| Random jitter, 1 to 100 MHz (ps rms, estimate) | at most 4 at tt | 1.35 | | | +66.3% (tt, this run) | model, noise budget | schematic device noise (ring by impulse sensitivity) through the linear loop, reference path by hand |
| The same with the ring's white part from the transient-noise run (ps rms, estimate) | | 1.37 | | | | model, noise budget and transient-noise check | as above, ring white part from a seeded transient of the schematic ring |
| Ring white phase noise, transient-noise run against the estimate | 0.5 to 2 at tt (own row) | 1.14 | | | +43.0% (tt, this run) | model, transient-noise check | schematic, both estimates |
| Static offset from the pump's up/down ratio at the chosen code (ps) | at most 3 (own row) | 0.25 | 0.71 | 0.02 | +76.4% (ss, this run) | model | model, pump currents from the schematic |
| Static offset from the nominal pump's up/down ratio, worst over codes 1 to the trim's ceiling (ps) | at most 3 (own row) | 0.67 | 2.46 | 0.44 | +18.1% (ss, this run) | pump_fit | model's pump and PFD fits |
| Static offset at the trimmed code (ps) | | 1.22 | 0.65 | 0.57 | | offset | schematic |
| Static offset, worst of the trimmed code and three either side (ps) | at most 3 (own row) | 1.32 | 0.78 | 0.72 | +56.2% (tt, this run); crossings not rerun | offset | schematic |
| Worst static offset over 20 seeds, and its distance to the lock window's edge (ps) | distance at least 5 (own row) | 7.24, 29.8 | 8.35, 32.8 | 5.58, 29.4 | +488% (ff, this run); crossings not rerun | offset | schematic |
| Pump up/down mismatch, code 20 and the trim's ceiling code (%) | at most 5 (own row) | 1.25 | 3.32 | 0.93 | -1.8% (crossing passive_low, cells of this run) | cp | schematic |
| Trim ceiling, highest code with I × R at most 60 mV | | 23 | 17 | 30 | | cp | schematic |
| Pump current spread over 20 seeds, sigma of ln I (%) | at most 20 (own row) | 6.76 | 4.83 | 8.77 | +54.8% (crossing passive_high, ae026e8) | cp | schematic |
| Pump up/down spread over 20 seeds, sigma (%) | at most 10 (own row) | 5.58 | 3.89 | 7.19 | +25.9% (crossing passive_high, ae026e8) | cp | schematic |
| Lock window threshold, divider leading and lagging (ps) | 10 in, 50 out (own rows) | 37, 36 | 41, 40 | 35, 34 | met | lock_window | schematic |
| Preset settling error after 16 cycles (%) | at most 0.2 (own row) | 0.0011 | 0.056 | 3.7e-05 | +64.6% (crossing cold, 948b627) | preset | schematic |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 36, 0 (one listed miss) | | | +500% (tt, this run) | logic | RTL in Icarus |
| Logic setup slack at the slow and fast corners, 5% derate (ns) | at least 0 | 0.049, 0.294 | | | met | flow | routed layout of the logic |
| Logic hold slack at the slow and fast corners, 5% derate (ns) | at least 0 | 0.039, 0.024 | | | met | flow | routed layout of the logic |
| Logic setup and hold slack of the synthesised netlist, slow and fast corners, 5% derate, ideal clocks (ns) | at least 0 (own rows) | 0.037, 0.282; 0.035, 0.029 | | | met | synth_timing | synthesised logic, no wires |
| Derate read back from the timer (%), detailed-route violations | at least 5, 0 | 5, 0 | | | met | flow | routed layout of the logic |

The loop locks at every corner. In the settling run the 100 ps step settles to within 2.0 ps over
the last 20 reference cycles, the transistor runs started in lock count 16 output cycles in every
reference cycle and correct a 20 ps offset the right way, and the model follows the transistor step
run within 12.9% of the step. With the control logic deciding every step, the model locks in 3.43 to
3.57 µs and trims to 6.3, 7.1 and 7.6 MHz of bandwidth with at least 61.2 degrees of phase margin.
The random jitter at tt is 1.35 ps rms by the noise budget and 1.37 ps with the ring's white part
taken from a seeded transient-noise run of the ring, which reads that level 1.14 times the budget's. Both
are estimates from the model bench of this run, and the ring's flicker part is not yet resolved by the
transient (doc/notes/noise.md). The control logic closes timing on its routed
layout at both corners with 49 ps of setup slack at the slow corner (the div4 counters, timed at
2 GHz) and no route violations (doc/notes/flow.md). Its flow and logic bench figures are at tt alone
because no corner of the analog sign-off bears on them.

The trim sets what the bandwidth follows, Kvco × Icp × R (doc/notes/logic.md). After the band search
and two gain counts of 64 cycles, the filter is preset to mid at the probe code 14 and then left
floating while the logic forces the pump through the PFD's force inputs: down for 32 reference
cycles, then up, down, up, down and up for 64 each. The div4 edges of the second, third, fifth and
sixth windows are counted with the sign of their direction, so the count M (about 50 to 80) reads
the step through R and the capacitors' ramp cancels. The code is round(1359 / M), the one that holds
Kvco × I × R at 4.338e8 Hz (6.4 MHz at tt), under a ceiling that holds I × R to 60 mV at each
corner, and acquisition then ends on the lock detector with a time-out of 384 cycles. Each mismatch
seed trims its own code in the model bench, so the bandwidth over the seeds stays within 5.6 to 8.8
MHz at the three corners and 4.3 to 7.6 MHz at the four crossings. A reference fault (the
watchdog, or a period check of the div4 cycles in each two reference cycles, which finds a 40 ns gap)
repeats the count step that saw it, and the fourth fault parks the loop with cal_error and the
ref_fault bit. The registers add the loop-gain count M and the fault count with the ceiling (the
register table is in doc/notes/logic.md and the datasheet).

The bias and pump are built for the specified 10 mV sigma of threshold mismatch on every device. The
bias runs at K = 64 with degenerated mirrors, the code legs are unit instances on a degenerated
reference of their own, the five pump mirrors are 32 instances over 1.2 kΩ each, and the amplifier's
input pair is 32 instances a side (doc/notes/charge_pump.md). Over 20 seeds the pump current at code
21 spreads by a sigma of 4.8 to 8.8% and its up/down ratio by 3.9 to 7.2%, and the static offset of
every seed lies at least 29.4 ps inside the lock window. The window samples only the part of the
pump pulse that one of up and dn covers, so its threshold (34 to 41 ps over the corners) no longer
follows the reset overlap (doc/notes/pfd.md). Every bench that holds the bias starts from an
operating point solved and judged in the same run (pllsim/operating_point.py).

Still missed and listed in `signoff/pending`: the pump's up/down mismatch at code 20 at the
passive_low crossing (5.09%, where the bias current follows 1/rscale, against 4.15% at the ceiling
code 17 that the trim may choose there), and one logic bench case, gap_100ns_search, whose loop
locks on the right band and code but shows 27 ps of edge error after lock against the bench's
25 ps, because locked may rise anywhere inside the 37 ps window now that acquisition ends on it.

Integer N = 16 is the specified mode. The modes beyond it (integer N 14 to 18, fractional N,
spread spectrum and fast relock from standby) have their limits in `signoff/modes.limits.toml`, a
locked copy that `signoff/pll.toml` includes beside the specification's. None of them is built yet,
so each of their 20 rows stands in `signoff/pending` and the sign-off ends OPEN, not PASS.

![tuning](doc/plots/tuning_tt.png) ![lock](doc/plots/lock_tt.png) ![phase noise](doc/plots/phase_noise_tt.png)
![logic layout](doc/plots/logic_layout.png)

The plots are from the clean-clone CI run of commit 8cf283f, whose figures this run repeats within the
tolerances that the notes state. The tuning plot is its ring bench at tt. The lock plot is its loop bench at tt: vctrl of
the settling run, and the divider-to-reference edge error at the PFD pins after the release and the
100 ps step, in the settling run, the transistor step run and the model's repeat of the step run.
The phase noise plot is the model bench's noise budget at tt (an estimate, with flicker from the
BSIM-CMG defaults, because the kit's model cards set no flicker parameters). The layout is the
flow bench's routed pll_ctrl from that run (metal 1 to 5, 4,086 cells).

The Least margin column is the smallest distance to the limit, as a share of the limit, over the
three corners of a clean-clone CI run, the wire-load study (every bench at 0.30 fF on every local
net, `make wire-study`, doc/wire_load_study.rst) and the crossings (each block's shortest bench, the
offset bench and the model at ss with 0.665 V and -40 °C, ff with 0.665 V and 125 °C, and with the passive spread
reversed, `make crossings`, doc/crossings.rst). Each names its run by commit. The loop filter
(doc/notes/loop.md) and the lock window's output inverter (doc/notes/pfd.md) were changed after the
wire-load study to raise the rows with the least margin that were met, and the model, preset,
lock_window and loop benches were repeated at 0.30 fF after those changes, at the commits that the
column names. Rows marked "this run" come from this run's corners. The rows that the trim moved
(lock time, bandwidth, phase margin, the seed rows and the model's mismatch offset) take their least
margin over this run and the model bench at the four crossings, run one at a time with `signoff sim`
on the cells and logic of this run (hot and passive_low at af58b9b, cold and passive_high at its
next commit, which changed only documents, pending and the logic bench's list of misses; doc/notes/model.md).
The offset bench was not rerun at the crossings on these cells, and doc/crossings.rst still holds
the crossings of ae026e8. Rows marked ae026e8 come from those, on cells that this change left as
they were, except the PFD, whose lock_window and offset rows were rerun at the three corners only.
The wire-load study has not been repeated on the rebuilt bias, pump, amplifier, lock window and PFD.
The crossings and the wire-load study ran on the decks before this run's cheaper ones (CPU time,
below). Of those, the lock_window, bias and preset benches were rerun at the four crossings with the new
decks and met their rows there, and the ring at the cold crossing; the others were compared at the three
corners only. The ring, buffer, offset, model and loop decks changed again for the two-core
sign-off (CPU time, below), and the crossings and the wire-load study were not rerun with them.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. It must turn a
passing item into a failing one, and a bench that crashes under it does not count.

| Fault | Patch | Item it fails | Figure with the fault | Bench CPU with the fault (s) |
|---|---|---|---|---|
| One ring stage takes Mp and Mf from node k-2 | feedforward_tap.patch (spice/ring.spice) | ring_mode | mode_ok 0 at tt, ss and ff (no oscillation at tt and ss, the wrong mode at ff) | 9, 9, 4 |
| The pump's source mirror at half its fins | half_source_mirror.patch (cells/cp.sch) | fit_mismatch_offset | 44.0, 58.1 and 34.7 ps at tt, ss and ff | 49, 49, 108 |
| The band search keeps a bit on the wrong side | search_bit.patch (rtl/band_search.sv) | logic_bench | 30 failures | none printed |
| The clock period written in ns in the ps constraints | period_units.patch (flow/pll_ctrl.sdc) | synth_setup_slack_slow | -1.388 ns | 16 |

In the two-core run every fault turned its item from pass to fail, and the faults check took 170 s
after the spec check (975 s before). Each fault is aimed at the shortest bench that holds a row it
must fail. The specification asks that one circuit fault move a row of the model. Once the trim
counts the pump's own current, the half-size source mirror (an up current of about two thirds of
the down current) only raises the code, and the model locked at 5.0 MHz with it. The pump_fit bench
runs the model's own pump and PFD fits alone and prints the static offset that the nominal pump's
up/down ratio gives over the PFD's reset pulse at every code from 1 to the trim's ceiling, an own
row at most 3 ps, and the fault is aimed at it. The model bench keeps its own row at the code that
the logic chose (model_mismatch_offset, 20.7 ps at tt under the fault in an earlier run), and the cp
bench's pump_mismatch catches the fault too. Under the fault at ff the pump fit finds no point from
the loop's nodesets and falls back on the bias nodesets alone (model/blocks_fit.py). The
constraint fault is aimed at synth_timing, which times the flow's own synthesised netlist with the
same constraints and derate, so it no longer reruns the routed flow (doc/notes/flow.md). The ring
and model benches report a ring that does not oscillate and a loop that never locks as failing
figures rather than stopping, and they leave out the figures that need a working ring or a lock
point (doc/notes/ring.md, doc/notes/model.md).

## CPU time

A machine of this project may have only two cores, and CI has 120 minutes on it. The sign-off was
timed in clean-clone runs of `.ci/run`, each with an empty HOME and nothing else running on the
machine (8 cores, AMD EPYC, one thread a core): under `taskset -c 0,1` and on all cores. signoff runs
as many bench-corners side by side as its CPU mask holds cores, and the loop, offset, model and buffer
benches start further runs only while fewer ngspice processes than those cores run (pllsim/pool.py,
which counts the cores of the mask). The unit tests run one pytest worker a core of the mask. The two
runs of each commit gave the same figure for every row to the last printed digit.

| Run | Commit | `.ci/run` (s) | Spec check (s) | Faults (s) | Tests and build (s) |
|---|---|---|---|---|---|
| 2 cores, first | 56fdbf4 | 7,070 | 5,976 | 975 | about 120 |
| 2 cores | 0bbd138 | 5,545 | 5,219 | 170 | 156 |
| 2 cores, now | b2eb63a | 3,977 | 3,728 | 97 | 152 |
| 2 cores, with make yield and the cp seeds' start | 898b33e | 4,148 | 3,912 | 101 | 135 |
| 8 cores, first | 8cf283f | 2,962 | 2,008 | 816 | about 140 |
| 8 cores | 0bbd138 | 1,760 | 1,584 | 115 | 61 |
| 8 cores, now | b2eb63a | 1,245 | 1,101 | 84 | 60 |

The first two-core run was made in an earlier session while other simulations ran on four of the
other cores. The run of 898b33e, which adds `make yield` and starts the cp bench's seeds from the
point of their own direction (doc/notes/charge_pump.md), gave the same figures as b2eb63a but for
pump_current_spread and pump_ratio_spread at ff (8.77261% and 7.19277%, from 8.77253% and
7.19272%). The bench-corners of over 100 s of CPU read 3% less to 14% more than in the run of
b2eb63a, the shorter ones moved more either way, the cp bench read 39% less, and the run took 69
minutes. The table below is that of b2eb63a. The two-core run of b2eb63a takes 66 minutes, 14 inside the 80 that leave the modes
about 25. Its spec check holds about 7,400 s of benches' CPU, the loop bench 39% of it, and on 2 cores
it lasts about half that sum, since both cores are busy throughout. The critical path on 8 cores is
the loop bench at ff (989 s of wall). b2eb63a and 0bbd138 differ in the loop bench and the pump
sweeps alone, whose decks now merge identical parallel transistors into one instance with m=N
(doc/notes/loop.md, Parallel transistors merged). Its figures moved within the tolerances that
doc/notes/loop.md and doc/notes/model.md state (the largest, lock_phase_ps at tt, by +0.014 ps); every
other bench's figures are the same to the last digit.

The table gives the CPU seconds that each bench printed for its own processes (total_cpu_s where it
prints one, which the loop bench and the model bench at tt do, and cpu_s otherwise) and the wall seconds
of each bench-corner from the first and last writes in its run folder. The first column is the 8-core
clean-clone run of 8cf283f, whose benches are those of 56fdbf4. Every change holds its bench's printed
figures to a tolerance that the bench's note states, with the figures before and after
(doc/notes/loop.md, charge_pump.md, model.md, noise.md, ring.md, out_buffer.md and flow.md). No row,
seed, code, band, skew or corner was removed.

| Bench | CPU 8cf283f, 8 cores (s) | CPU 0bbd138, 2 cores (s) | CPU b2eb63a, 2 cores (s) | Wall b2eb63a, 2 cores (s) | CPU b2eb63a, 8 cores (s) | Wall b2eb63a, 8 cores (s) | What changed |
|---|---|---|---|---|---|---|---|
| loop, tt / ss / ff | 2,179 / 2,826 / 2,089 | 1,936 / 1,930 / 1,997 | 984 / 961 / 924 | 797 / 994 / 921 | 906 / 911 / 963 | 658 / 561 / 989 | 0bbd138: the settling run's windows reach 400 ps after each rising edge, so it runs through on trap at ss; shorter model-run fits; the band search reads at 2 ps. b2eb63a: every deck merges identical parallel transistors (598 transistors to 215 in the settling deck), 52 to 56% less CPU |
| offset | 942 / 870 / 1,079 | 569 / 506 / 665 | 590 / 512 / 691 | 423 / 359 / 555 | 692 / 652 / 891 | 586 / 559 / 561 | 0bbd138: each run starts from its own solved operating point, one warm-up cycle, four saved signals. b2eb63a: none (the bench keeps the cells as drawn, for its seeds) |
| model | 673 / 301 / 233 | 434 / 271 / 220 | 443 / 273 / 217 | 460 / 259 / 247 | 422 / 263 / 190 | 519 / 286 / 204 | 0bbd138: at tt one ring noise run a bias point and shorter pump decks. b2eb63a: the pump sweep merges parallel transistors (37 s to 5 s) |
| ring | 214 / 167 / 249 | 101 / 103 / 101 | 95 / 97 / 121 | 95 / 97 / 122 | 97 / 100 / 98 | 104 / 109 / 107 | 0bbd138: points settle over 2 estimated periods and are timed over 4 |
| buffer | 135 / 133 / 147 | 75 / 79 / 76 | 88 / 78 / 80 | 178 / 112 / 104 | 73 / 74 / 87 | 67 / 65 / 127 | 0bbd138: seeds at 2.5 ps, timed from 1.5 to 3.5 ns, shorter decks |
| lock_window; bias; preset; cp; divider | 62 / 64 / 61; 8; 3; 62 / 37 / 59; 19 / 53 / 33 | 50 / 47 / 57; 7; 2 to 3; 45 / 28 / 48; 22 / 55 / 29 | 51 / 49 / 57; 7; 2 to 3; 47 / 30 / 48; 22 / 55 / 38 | 71 / 68 / 78; 7; 5; 59 / 30 / 67; 22 / 55 / 38 | 77 / 68 / 73; 7; 2; 52 / 34 / 68; 22 / 60 / 32 | 89 / 85 / 89; 7 to 9; 3 to 4; 61 / 39 / 82; 30 / 99 / 42 | none |
| pump_fit | | 56 / 50 / 50 | 26 / 28 / 27 | 23 / 45 / 30 | 31 / 28 / 28 | 35 / 38 / 36 | 0bbd138: new, the model's pump and PFD fits alone for the pump fault. b2eb63a: its pump sweep merges parallel transistors |
| flow (once) | 722 | 653 | 656 | 985 | 723 | 897 | none |
| synth_timing (once) | | 17 | 18 | 35 | 20 | 29 | 0bbd138: new, for the constraint fault's rows |
| logic (once) | none printed | none printed | none printed | 78 | none printed | 125 | none |
| faults: ring, pump, constraint | 23, 1,230 (model), 810 (flow) | 22, 206 (pump_fit), 16 | 23, 84, 17 | | 25, 94, 19 | | 0bbd138: each fault aimed at the shortest bench that holds a row it must fail |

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
pytest, and pytest-xdist, which runs the unit tests on every core of the CPU mask) and then calls it.

Outside CI:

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
