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

Every figure is from the schematic netlists, in the whole sign-off that `.ci/run` made on a clean
clone of this project (`signoff run signoff/pll.toml`, verdict SIGNOFF OPEN, 4,423 s on 8 cores).
No random jitter or phase noise is quoted yet, because the noise budget is not built.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Band margin (%) | at least 5 | 11.5 | 13.6 | 15.9 | ring |
| Band overlap (%) | at least 5 | 41.3 | 36.7 | 43.8 | ring |
| FFNSD speed-up over NSD, code 16 (stretch) | at least 1.3 | 1.31 | 1.33 | 1.30 | ring |
| Band picked, f at mid control (GHz) | | 14, 3.94 | 2, 4.05 | 31, 4.10 | ring |
| Duty cycle, 30 mismatch seeds (%) | 45 to 55 | 49.0 to 51.3 | 49.0 to 51.5 | 49.2 to 51.4 | buffer |
| Lock phase error, last 20 cycles (ps) | at most 10 | 2.28 | 0.68 | 2.37 | loop |
| Least phase_ok level, last 20 cycles (share of vdd) | | 0.946 | 0.945 | 0.946 | loop |
| Output frequency error (ppm) | at most 100 | 12.4 | 9.4 | 3.8 | loop |
| Reference spur (dBc) | at most -33 at ss | -87.4 | -86.3 | -98.6 | loop |
| Supply power in lock (mW) | at most 20 at tt | 3.74 | 2.42 | 5.59 | loop |
| Pump code, gain at mid (GHz/V) | | 21, 7.6 | 22, 7.4 | 21, 7.7 | loop |
| Static offset at the trimmed code (ps) | | 0.12 | -1.47 | 2.59 | offset |
| Static offset, worst of the trimmed code and three either side (ps) | at most 3 (own row) | 0.85 | 1.79 | **3.56** | offset |
| Pump up/down mismatch, code 20 (%) | at most 5 (own row) | 2.04 | 4.03 | 1.84 | cp |
| Preset settling error after 16 cycles (%) | at most 0.2 (own row) | 0.0014 | 0.065 | 0.00004 | preset |
| CPU of the 500 ns transistor run (s) | | 4,080 | 4,075 | 4,115 | loop |

The loop locks at every corner and settles the 100 ps reference step to within 2.4 ps over the last
20 reference cycles of a 500 ns run. The static offset stays under 3 ps at the trimmed code at every
corner, but at ff it reaches 3.56 ps three codes below it, so that row stands in `signoff/pending`.
The transistor run took about 68 minutes of CPU a corner with eight bench-corners running side by
side (3,003 s at tt when run alone), over the 30 minutes after which the specification asks for a
shorter two-run scheme, which is not built. The rows of the model (bandwidth, phase margin, lock
time, jitter, model agreement), the logic and its flow are not built yet.

![tuning](doc/plots/tuning_tt.png) ![lock](doc/plots/lock_tt.png)

The tuning plot is the ring bench at tt of that run, and the lock plot its loop bench at tt: vctrl, and the
divider-to-reference edge error at the PFD pins after the release at 16 ns and the 100 ps step.

## How the loop is closed on transistors

The loop bench first does what calibration will do at that corner. It finds the band whose loaded
ring runs nearest 4.0 GHz at mid control by bisection, reads the gain between mid - 0.05 V and
mid + 0.05 V, and sets the pump code so that code times gain stays at 40 µA times 4 GHz/V, the
product the filter (2.5 kΩ, 70 pF, 4.4 pF) is scaled for. It finds the lock voltage from the two gain
points and two secant steps on the loaded ring. It then solves the operating point of the bias, pump,
filter and preset with vctrl at that voltage, because the whole loop has none that ngspice can find
(the divider's and PFD's dynamic nodes have no DC path), and starts the transient from it with the
ring kicked into its intended mode.

An alignment run holds vctrl at the start voltage with the pump off for five reference cycles and
finds the divider edge near the fourth. The closed run repeats those cycles exactly, with the
reference placed on that edge, measures the ring's frequency there (preset_freq_ghz), then turns the
pump on and moves every later reference edge 100 ps late. It runs 500 ns at a 1 ps maximum step. The
figures come from the last 20 reference cycles: the largest divider-to-reference edge error at the
PFD pins, the least phase_ok level, the output frequency from interpolated clk_out crossings, the
reference-frequency ripple of vctrl with the ring's gain measured again at the lock voltage, and the
mean supply power. step_ps is the largest step that the run took.

The reference enters through ref_rx with 20 ps edges from a 200 Ω source, and the divider's output
passes a copy of ref_rx, so both PFD pins see the same edge. Every control input comes through 200 Ω,
and clk_out drives 50 fF. No ideal source, switch or amplifier sits inside the loop.

## Static phase offset

The offset bench drives two ref_rx cells from one source into the PFD, lock window, bias, pump and
amplifier, with vctrl held at the lock voltage by a source. It runs the divider input aligned, 10 ps
late and 10 ps early, and reports the divider delay at which the pump's net charge a cycle is zero,
at the trimmed code and three codes either side. The first pump left 13 ps at tt and 24 ps at ff. The
steering devices now have small switch nodes and the up idle switch turns off two inverters after
up, so the main switch is always on first (doc/notes/charge_pump.md).

The loop was closed first on behavioural stand-ins with the same ports (model/blocks/,
model/behavioural_loop.py), which lock the 100 ps step to 3.1 ps in 500 ns at tt.
model/swap.py runs that loop with chosen blocks swapped for their transistor cells, although no
swap run has completed yet (doc/notes/behavioural_loop.md).

## Running it

Two commands on a fresh machine of the chip image (ngspice 45 with OSDI, xschem, the ASAP7 kit under
`$PDK_ROOT`, and the `signoff` command):

```
make loop-tt        # the typical-corner transistor loop; writes doc/plots/lock_tt.png
make check          # unit tests, then the whole sign-off (the CI job)
```

`make check` installs nothing. `.ci/run` installs the Python packages of `requirements.txt` (numpy,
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
| spice/ | hand-written levels above the cells: ring, NSD ring, divider, top |
| benches/ | command benches that signoff runs at each corner |
| pllsim/ | ngspice runner, measurements, ring and loop decks, plots |
| model/blocks/ | behavioural stand-ins with the same ports, used to close the loop first |
| tests/ | unit tests of the measurements and runners, with their inputs in tests/cases/ |
| doc/ | design review table, design notes, plots |

## Not built yet

The control logic (pll_ctrl in SystemVerilog with its self-checking bench and Icarus reset test), the
behavioural model with its Verilog-A oscillator, d_cosim logic and block fits, the noise budget, the
logic's OpenROAD flow, the four planted faults, the crossings runs, the wire-load study, mismatch runs
on the bias and pump, and the datasheet are not built yet. Every row that waits on them is listed in
`signoff/pending`, with its reason, and CI prints that list.
