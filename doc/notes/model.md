# Behavioural model

The model is an ngspice loop in which every analog block is replaced by a few equations fitted at the
bench's corner, while pll_ctrl itself runs in Icarus through d_cosim. It exists for what the
transistor loop cannot afford: calibration from reset (about 3.6 µs), the lock flag, and the linear
loop that gives bandwidth and phase margin at the point where calibration lands. The model bench
(`benches/model.py`) measures the blocks, runs the model from reset release to locked and prints the
figures. The loop bench can repeat a fixed-code run of the same model for its comparison with the
transistors (`model.loop_model.fixed_run`).

## Oscillator

`model/oscillator.va` keeps the ring's phase φ, in ring cycles, as the voltage of an internal
integrator node:

    dφ/dt = f(band, vctrl) + offset

OpenVAF gives wrong results for `idtmod`, `cross`, `timer`, `transition` and `absdelay`, so the
clocks are continuous functions of the phase, delayed by the divider's delay as a phase shift:

    φd    = φ - f · divider_delay
    div4  = vdd/2 · (1 + tanh(18 · sin(2π φd / 4)))
    div16 = vdd/2 · (1 + tanh(70 · sin(2π φd / 16)))

Both rise where φd crosses a multiple of 4 or 16, with edges of about 20 ps (10% to 90%). The band
code is read from the five band inputs at vdd/2. Each band has its frequency at eight control voltages
`v_0` to `v_7` as model parameters `f_0_N` to `f_7_N`. Between the points the frequency is a monotone
piecewise cubic (cubic Hermite), with its slopes set by the Fritsch-Carlson rule. Each inner point
starts from the slope of the parabola through it and its two neighbours, and each end from the
secant of its interval. A slope is then set to zero where the secants on either side differ in sign,
and, interval by interval from the low end, a pair of slopes whose ratios a and b to the interval's
secant lie outside a² + b² = 9 is scaled back onto that circle. The curve therefore never overshoots
its points. Outside the points it continues in a straight line with the end slope, so the curve and
the gain stay continuous. `model.blocks_fit.band_frequency` is the same curve in Python, and
`tests/test_loop_model.py` checks the compiled model against it at seven control voltages, from below
the window to above it.

The points are the window's ends (0.2 V and vdd - 0.2 V), mid, the preset's two taps
(mid ± s with s = 16.05 / 220.1 · vdd, 51 mV at 0.7 V), where the logic counts the gain, mid ± s/2,
between which the loop locks, and the point halfway between 0.2 V and the low tap, where the curve
bends most. The ring's curve is far from a quadratic. Its slope peaks just below mid and falls off
towards both ends, so a quadratic through 0.2 V, mid and vdd - 0.2 V puts the gain near lock far
too low. We measured bands 13 and 14 at tt every 25 mV (and at the taps) in one transient of the fit's
ring deck, 2 ns a point, and passed each curve through the measured voltages nearest its points:

| Curve | Largest frequency error | Band 14 gain at 4 GHz (0.357 V), GHz/V |
|---|---|---|
| Quadratic through 0.2 V, mid and 0.5 V | 6.4% | 4.60 |
| Monotone cubic through 0.2 V, the taps, mid and 0.5 V | 2.2% | 7.14 |
| The same with the point between 0.2 V and the low tap | 0.29% | 7.14 |
| The eight points | 0.29% | 7.73 |
| Monotone cubic through all 13 measured voltages | | 7.73 |

The loop bench measured 7.76 GHz/V on the transistor ring at 0.36 V (±10 mV). For band 13 the eight
points give 9.45 GHz/V at its 4 GHz voltage, as do all 13 voltages. At ss, band 2 measured every 25 mV
from 0.2 V to 0.45 V stayed within 0.41% of the cubic through the measured voltages nearest six of the
points (all but mid ± s/2), against 3.7% for the quadratic.

The integrator is a 1 nF equivalent with a 1 pS leak. The leak gives the operating point a solution
(φ = phase_start, while the drive is held off at time zero) and moves the frequency by a few parts in
1e9 over a run. `make osdi` compiles the model into build/oscillator.osdi. The benches compile their
own copy into their run folder, so a run never uses a stale library.

## Other blocks

The blocks are in `model/blocks/`, one a file named after its subcircuit (`model_pfd.spice` and so on). The same
folder holds the stand-ins of the first behavioural loop, which carry the cells' own names.

| Block | Model | Parameters |
|---|---|---|
| PFD (`model_pfd`) | two master-slave latches of B sources on 3 fF, cleared through a lossless line | reset_pulse |
| Lock window (`model_lock_window`) | the ORed PFD outputs sampled by their own rising edge, delayed by reset_pulse + threshold | reset_pulse, threshold |
| Pump (`model_pump`) | up and down currents by code, `pump_up(code)` and `pump_down(code)` as pwl tables | 64 + 64 currents |
| Filter (`model_loop_filter`) | 2.2 kΩ × rscale × 14 / (14 - step) for the trim bits rstep[2:0] (4.4 kΩ and a B-source conductance for the branches whose bit is below vdd/2, switches ideal; step 0, 2.2 kΩ, in the model deck), 70 pF × cscale, 3 pF × cscale | |
| Preset (`model_preset`) | vctrl and C1 through 100 Ω to mid - s, mid or mid + s, with s = 16.05 / 220.1 · vdd (the ladder's tap) | |

With aligned inputs the model PFD gives up and dn pulses of exactly reset_pulse. The line in its
reset path is 0.9 ps shorter than reset_pulse, which is the latches' own delay. The lock window
reads in lock when the pulses differ by less than threshold on either side. Its line is 1.5 ps
longer than reset_pulse + threshold, the time that its latch needs to see the pulse end
(`tests/test_model_blocks.py` holds both to ±1 ps). The pump's current falls off in the last 100 mV
to either rail. Open preset switches leak 1 nS to mid, so the operating point never sees a floating
filter.

## Block fits

`model/blocks_fit.py` measures every parameter on the schematic netlists at the bench's corner,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Nothing is cached or shared with another bench.

| Parameter | Deck | CPU at tt (s) |
|---|---|---|
| Band frequencies | the loaded ring (the divider's clock buffer and first stage, output buffer into 50 fF) held at each of the 256 points in one transient at 3 ps, timed over the last 69% of each hold, after a probe run of four points that sets the holds | 127 |
| Pump currents | bias, cp and cp_amp with vctrl at mid and static switches, each code held 3 ns steering up, then 1 ns up and 3 ns down, the mean of the last 0.3 ns, at a 100 ps step | 43 |
| Reset pulse, window threshold | two ref_rx from sources 200 Ω away into pfd and lock_window, at 1 GHz, aligned cycles and then the divider leading and lagging by 20 to 56 ps in 2 ps steps, at a 3 ps step | 24 |
| Divider delay | the divider clocked at 4 GHz through 200 Ω, then a copy of ref_rx, from the clock's rise to the output's, at 2 ps | 7 |

The CPU column is the tt run of commit 66f9006 under Simulation cost. The four fits are independent,
so the bench starts them together through `pllsim.pool`, which gives a fit beyond the first a core
only while the machine has one idle.

The ring is kicked into its intended mode once and then keeps running, so each point needs only the
few cycles in which the ring follows a new load. The codes go up one at a time while vctrl runs low
to high and back, so the control never steps further than to the next point. The band and control
sources step in 50 ps and drive the ring through 10 Ω, with 1 pF on vctrl. A hold is 0.72 ns
times a factor that follows the period: 1 + 2.1 code / 31, times 1.35 at 0.2 V, 1 at mid and 0.9 at
vdd - 0.2 V, interpolated in a straight line between them. At ss the ring's period is 208 to 240 ps
times that factor, so the slowest points hold three periods. In the sweep with three points at ss,
every cycle that began 0.9 periods or more after a change read within 0.03% of the point's final
frequency, and every one from 1.1 periods on within 0.01%. The first 31% of a hold (0.93 periods at
worst) is therefore skipped and the rest, at least two periods, is timed. The whole sweep is 407 ns,
against 171 ns for three points at 0.8 ns, and its CPU went from 137 to 216 s (ss to ff) to
306 to 386 s (tt, ss and ff) in the runs below.

With that fixed schedule the holds at tt were about 1.7 times and at ff about 2.7 times longer than
ss needs. A probe run now times the ring first at four points with their whole holds: band 0 at
0.2 V and at the point above it, and band 31 at mid and at vdd - 0.2 V. These are where the period is
longest against its hold factor (142 ps a unit of factor at tt and 88 ps at ff, both at band 0 near
the low end, and 241 ps at ss, at band 31). A hold of factor 1 is then 3.3 times that period, and
never more than 0.72 ns. That gives 469 ps at tt and 289 ps at ff, so every point holds at least
3.3 periods, while ss keeps its 0.72 ns and reads exactly as before. The sweep's first point also
starts the ring, so it keeps its whole hold. The probe costs about 2.5 s of CPU.

An earlier sweep with 1.5 ns at every point, timed over its last 1 ns at a 2 ps step, came within
0.03% of the ring bench's own 5 ns runs at 1 ps at tt. On six points a 2 ps step read 0.01% to 0.04%
low against 1 ps, and 4 ps read 0.07% to 0.2% low. The sweep runs at 3 ps to save CPU, so its
frequencies read a few hundredths of a percent low. Both points of a gain read low by nearly the same
share, so the gain itself is good to about 0.3%. At ss the first sweep's slowest points held a single
period and had not settled after a 0.3 V step of vctrl, which is why the holds follow the period and
vctrl moves by one point at a time.

`measure_blocks` takes two optional lists, `bands` and `codes`. With them the ring is measured at
those bands alone and the pump at those codes alone, with the same holds and cases as in the whole
sweeps, while the PFD, lock window and divider are measured as always. The other bands and codes are
left as None. Such a Blocks serves `fixed_run` at a measured band and code, which is how the loop
bench repeats its transistor step run on the model, and `calibrate` refuses it. For band 14 and code
20 at tt the ring deck ran 12 ns in 10 s of CPU (against 407 ns and 306 s) and the pump deck 7 ns in
3 s (against 448 ns and 83 s). Its band 14 frequencies came within 0.005% of the whole sweep's, and
its pump currents at code 20 within 0.44% (up) and 0.64% (down), because the code starts from the
operating point in place of the previous code.

A DC sweep of the pump over the codes lost the bias cell's solution at some codes, and a fresh
operating point for every code warned of a singular matrix in gmin stepping, so the pump is
measured in a transient. At tt, against a run that holds each code four times longer, the currents at codes
4 to 63 agree within 0.7% (up) and 3.3% (down, growing with the code); at codes 1 to 3 the short run
is off by up to 8% (up) and 72% (down, code 1). The loop's codes lie far above that range.

For the mismatch figures the pump is measured at the trimmed code only, as operating points. A
nominal operating point for each switch state serves as the nodeset of every seed, as in the offset
bench, and every device of bias, cp and cp_amp takes its own 10 mV sigma delvtrand from
pllsim.mismatch (seeds 1 to 20).

The lock window's threshold is the mean of its leading and lagging sides, each the midpoint between
the largest offset read in lock and the smallest read out of it, so it is known to ±3 ps.

## Calibration run

The model deck drives the reference at 250 MHz with 20 ps edges straight into the PFD and the
logic, and releases rst_n at 10 ns. pll_ctrl sits inside `model/pll_ctrl_cosim.sv`, whose one
input and one output vector d_cosim maps most significant bit first:

| Vector | Bits, first to last |
|---|---|
| control[3:0] | clk_ref, rst_n, div4, phase_ok |
| status[21:0] | band[4:0], icp[5:0], bias_en, pump_en, hold_low, hold_mid, hold_high, force_up, force_dn, locked, loss, cal_error, busy |

The register bus is tied off. force_up and force_dn drive the model PFD's force inputs, so the logic
forces the pump through the same PFD outputs as in the loop. adc_bridge and dac_bridge have explicit 1 ps and 20 ps delays, and
d_cosim's output delay is 1 ps. The run goes to 5 µs after the release at a 40 ps maximum step.
Calibration takes about 752 reference cycles up to acquisition, and acquisition times out after
384 more, so the logic has decided by 1136 cycles (4.54 µs).
The latches' edges limit the step near every PFD edge, where it falls to about 1 ps. eprvcd dumps
the logic's outputs, and the bench reads them back: it fails when cal_error rises, when locked never
rises, when an output is unknown at lock, or when d_cosim never reported a change.

lock_time_us runs from the release to locked. lock_vctrl_mv is the mean of vctrl over the eight
reference cycles before locked. LinearLoop (`model/linear_loop.py`) then takes the band's gain at
that voltage from the fit, the weaker of the up and down currents at the code, and the filter at the
corner, with half a reference period of sampling delay. With unequal currents the loop settles at a
static offset where the weaker side's pulse is the wider one, so a small phase error changes only the
width that the weaker side drives, and the loop's gain is that side's current, not the mean.

## Trim of each seed

The trim counts the pump's own current, so a part whose pump runs strong picks a lower code. The bench
gives every mismatch seed its own code. `pump_seeds` first measures each seed's up and down currents
at the probe code (14) with vctrl at mid. `pllsim/trim.py` then counts M for each seed as the logic
does, with the band's fitted curve, the corner's R and C and both filter nodes starting at mid, and
picks the code with the gain counts of the nominal curve at the preset's taps. `pump_seeds` runs
once more for each code that was chosen, with the seeds that chose it, and each seed's linear loop
takes the weaker of its own currents at its own code, at the nominal band and lock voltage. The
seeds cost 20 to 57 s of CPU over the corners, and the bench as a whole stays near its earlier CPU.

The same count on the nominal blocks is printed as icp_code_predicted beside the logic's icp_code.
The logic's count starts from wherever the ring's phase happens to be, and the prediction from
phase zero, so M can differ by a count or two and the code by one.

## Fixed-code runs

`model.loop_model.fixed_run` holds the band and pump code, starts vctrl and C1 at given voltages
with the preset open, releases the pump at a given time and places the reference edges where the
caller wants them. The oscillator's offset sets its frequency at the start voltage to a measured
value, and its starting phase puts a divider edge exactly on a given time. In a 300 ns run of a
100 ps step at tt (fitted ring of the ring bench, pump 1 µA a code, code 33), a 5 ps maximum step
stayed within 1.1 ps of a 1 ps step on every cycle's phase error, for 10 s of CPU against 43 s.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us | 3.599 | 3.595 | 3.395 |
| band | 14 | 2 | 31 |
| icp_code (logic) | 23 | 17 | 28 |
| icp_code_predicted (`pllsim/trim.py`) | 23 | 18 | 28 |
| Loop gain count M, predicted | 69 | 87 | 56 |
| Gain counts, low and high | 222, 272 | 230, 277 | 231, 283 |
| Code ceiling | 24 | 18 | 31 |
| Swing of vctrl in the forced windows (mV) | 70.2 | 81.5 | 68.8 |
| lock_vctrl_mv | 357.3 | 327.0 | 356.3 |
| Gain at the lock voltage (GHz/V) | 7.73 | 8.34 | 9.06 |
| Weaker pump current at the code (µA) | 26.3 | 21.6 | 31.3 |
| bandwidth_mhz | 6.60 | 7.12 | 7.57 |
| phase_margin_deg | 63.7 | 63.3 | 61.2 |
| Codes over 20 seeds | 18 to 26 | 15 to 19 | 21 to 35 |
| Bandwidth over 20 seeds (MHz) | 5.88 to 7.21 | 6.46 to 7.99 | 6.65 to 8.40 |
| Least phase margin over 20 seeds | 63.5 | 62.5 | 60.3 |
| Weaker pump current over 20 seeds (µA) | 23.5 to 28.6 | 19.8 to 24.0 | 27.3 to 34.8 |
| Reset pulse (ps) | 47.4 | 61.1 | 37.3 |
| Lock window threshold (ps) | 37 | 41 | 35 |
| Divider delay to the PFD pin (ps) | 84.7 | 114.4 | 64.7 |
| CPU of the ring fit, pump fit and seeds (s) | 185, 126, 27 | 181, 121, 20 | 209, 133, 57 |
| CPU of the bench without the noise budget (s) | 485 | 463 | 532 |

Each column is one run of the model bench (`signoff sim signoff/pll.toml model --corner tt`, and
likewise at ss and ff) on the schematic netlists of commit 4c8b1db, with the logic that trims on the
loop gain at its first probe code, 16. The probe then moved to code 14 (doc/notes/logic.md), and the
same bench at tt, ss and ff read codes 22, 17 and 28, bandwidths 6.30, 7.12 and 7.57 MHz, seeds from
5.55 to 8.75 MHz, and lock times of 3.571, 3.507 and 3.427 µs (`--out build/m_tt` and so on, at the
commit that moved it). The README gives the clean-clone CI run's figures. At tt the noise budget gave jitter_ps = 1.32, and the bench took 778 s of CPU in all. The
lock time now ends on the lock detector, so it differs by corner. The bandwidth sits above the
6.4 MHz aim at ss and ff, because M averages the ring's slope over the forced swing about mid, and
the slope at the lock voltage is 13% and 16% higher there (1% at tt). doc/notes/logic.md gives the
trim's whole error budget.

The bench also ran at the crossings of `make crossings`, one bench a crossing on the schematic
netlists of commit 6a05aa3, with the probe at code 16 (`signoff sim signoff/pll.toml model --corner ss
--at rscale=0.8 --at cscale=0.8` and so on). With the probe at code 14, passive_low read code 17,
5.62 MHz and 4.90 to 6.36 MHz over the seeds, and hot code 17, 4.90 MHz and 4.29 to 5.54 MHz, with
swings of 105.2 and 105.8 mV. Cold read code 19, 6.63 MHz and 5.71 to 7.45 MHz, and passive_high
code 28, 7.03 MHz and 5.79 to 7.61 MHz (`--out build/m_cold`, `--out build/m_phigh`). The table is
the probe at code 16:

| Figure | passive_low | passive_high | cold | hot |
|---|---|---|---|---|
| Setting | ss, rscale and cscale 0.8 | ff, rscale and cscale 1.2 | ss, 0.665 V, -40 °C | ff, 0.665 V, 125 °C |
| band, icp_code, icp_code_predicted | 9, 18, 18 | 20, 27, 28 | 3, 19, 19 | 22, 17, 18 |
| Loop gain count M and ceiling, predicted | 75, 18 | 56, 31 | 80, 28 | 67, 18 |
| Pump current at code 16, up and down (µA) | 30.9, 31.1 | 11.8, 11.9 | 11.8, 11.9 | 30.7, 31.0 |
| Swing of vctrl in the forced windows (mV) | 119.7 | 46.8 | 46.9 | 120.3 |
| lock_time_us | 3.447 | 3.559 | 3.771 | 3.595 |
| Gain at the lock voltage (GHz/V) | 6.26 | 8.66 | 12.01 | 5.37 |
| bandwidth_mhz, phase_margin_deg | 5.91, 59.1 | 6.75, 63.7 | 6.63, 63.8 | 4.90, 56.6 |
| Bandwidth over 20 seeds (MHz) | 5.20 to 6.25 | 6.01 to 7.72 | 6.38 to 7.45 | 4.55 to 5.54 |
| Least phase margin over 20 seeds | 57.5 | 62.7 | 63.0 | 55.4 |

At passive_low the bias current follows 1/rscale, and at the hot crossing it follows the absolute
temperature, so code 16 runs at about 31 µA in both. The ceiling then holds the code at 18, against
the 21 and 23 that M alone would give, and the hot crossing, whose band has only 5.37 GHz/V at lock,
keeps the least margin to the 4 MHz floor (4.55 MHz over the seeds). The swing there, about 120 mV,
passes the 110 mV that the forced windows were sized for. The ring's curve still counted M within
its range, and the code came within one of the logic's.

With the planted fault tests/faults/half_source_mirror.patch applied to a scratch copy of the
project, the model bench at tt now locks (model_lock = 1) in 3.655 µs at code 25 (26 predicted),
because the trim counts the mean of 12.0 µA up and 18.4 µA down at code 16, and the new lock window
reads 37 ps. The loop runs on the weaker up side, so its bandwidth falls to 5.00 MHz (4.91 to
5.53 MHz over the seeds). The fault is caught by the cp bench's pump_mismatch, not by a model row.

At tt the band search sits near a tie. Band 13 runs near 4.09 GHz at mid and band 14 near
3.94 GHz, so over 16 reference cycles they give 65 or 66 and 63 div4 counts against the target of
64, and the choice between them turns on where the count windows fall against the div4 edges. An
earlier run with the quadratic fit at a 2 ps step, whose frequencies were a few hundredths of a
percent higher, picked band 13.

## Simulation cost

The bench's CPU without the noise budget was 448, 427 and 475 s at tt, ss and ff in the baseline CI
run of commit f3bc08d, and the planted fault half_source_mirror runs the bench again at every corner.
Most of it went to the block fits: the ring sweep (174 to 210 s), the pump sweep (119 to 124 s) and
the PFD deck (64 to 66 s). The calibration run (35 s), the seeds (16 to 33 s) and the divider (7 s)
were left as they were. Every change below keeps every seed, code, corner and check.

| Change | Tolerance | Result against the baseline |
|---|---|---|
| Ring holds follow the probed period (tt and ff only, ss keeps its holds) | band frequencies within 0.05%, gain at the lock voltage within 0.2% | frequencies within 0.024% at tt and 0.035% at ff (mean change under 0.0001%), gain at the lock voltage +0.11% and -0.12%, ss unchanged to the last digit; ring CPU 184 to 127 s at tt, 210 to 94 s at ff |
| Pump sweep at a 100 ps largest step, from 20 ps | currents within 0.15% at every code and 0.05% at codes 4 to 63 | every code within 0.13%, codes 4 to 63 within 0.031%, at all three corners; CPU 119 to 124 s down to 32 to 43 s |
| PFD deck at a 3 ps largest step, from 1 ps | reset pulse within 0.2 ps, window threshold unchanged | reset pulse +0.10, +0.08 and +0.16 ps at tt, ss and ff, every offset read in or out of lock as before; CPU 64 to 66 s down to 22 to 25 s |
| A seed that trims to the probe code keeps its probe currents | unchanged | at ss, where seeds trim to code 14; seeds CPU 16.5 to 13.4 s |
| Fits and seed codes side by side through `pllsim.pool` | unchanged (wall only) | |

On the printed figures the tolerances are: band, every code (logic, predicted, seeds), the gain
counts, loop_gain_count and the ceiling exactly; lock_time_us within 1%; bandwidths within 1%; phase
margins within 0.2 degrees; pump currents within 0.1%; mismatch_offset_ps within 0.01 ps.

"Before" is the model bench of the baseline CI run of commit f3bc08d, and "after" is `signoff sim
signoff/pll.toml model --corner C --out build/b_C` at commit 66f9006, both on the schematic netlists.
The three "after" runs went side by side while the machine carried a load average of 15 to 26 on its
8 cores, and the baseline ran as that load rose from 6 to 22. The CPU of a deck that did not change
moved with the load by up to 17% (the ss ring sweep, the same deck, read 174 s before, 160 s in an
earlier run of this change and 183 s after), so the CPU figures carry that spread.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band | 14 | 14 | 2 | 2 | 31 | 31 |
| icp_code | 22 | 22 | 17 | 17 | 28 | 28 |
| icp_code_predicted | 22 | 22 | 18 | 18 | 27 | 27 |
| loop_gain_count | 61 | 61 | 76 | 76 | 50 | 50 |
| code_ceiling | 23 | 23 | 18 | 18 | 30 | 30 |
| icp_seed_min, icp_seed_max | 18 to 27 | 18 to 27 | 14 to 21 | 14 to 21 | 21 to 36 | 21 to 36 |
| lock_time_us | 3.571 | 3.571 | 3.507 | 3.515 | 3.427 | 3.431 |
| lock_vctrl_mv | 357.278 | 357.26 | 327.027 | 327.012 | 356.313 | 356.301 |
| kvco_ghz_per_v | 7.72829 | 7.73715 | 8.34212 | 8.34347 | 9.06061 | 9.0495 |
| bandwidth_mhz | 6.30112 | 6.30824 | 7.11772 | 7.11865 | 7.57043 | 7.56197 |
| phase_margin_deg | 63.656 | 63.6573 | 63.329 | 63.3282 | 61.2122 | 61.2059 |
| bandwidth_min_mhz | 5.55036 | 5.55673 | 6.4585 | 6.45966 | 6.64718 | 6.63956 |
| bandwidth_max_mhz | 6.96121 | 6.96974 | 8.26375 | 8.26523 | 8.75006 | 8.73897 |
| phase_margin_min_deg | 63.3587 | 63.3628 | 62.1631 | 62.1615 | 60.2948 | 60.285 |
| mismatch_offset_ps | 0.25546 | 0.263587 | 0.705825 | 0.711577 | 0.0161013 | 0.0127691 |
| reset_pulse_ps | 47.3934 | 47.49 | 61.1056 | 61.1839 | 37.2946 | 37.4519 |
| window_threshold_ps | 37.0003 | 37 | 41 | 41.0007 | 35 | 35 |
| ring_cpu_s | 183.9 | 127.2 | 173.6 | 183.4 | 210.3 | 94.3 |
| pump_cpu_s | 124.3 | 42.8 | 120.6 | 31.5 | 119.1 | 37.4 |
| pfd_cpu_s | 65.3 | 23.6 | 66.1 | 21.8 | 63.9 | 25.2 |
| divider_cpu_s | 7.2 | 6.6 | 7.6 | 6.9 | 7.0 | 7.5 |
| model_cpu_s | 36.3 | 33.5 | 35.2 | 36.7 | 35.0 | 33.8 |
| seeds_cpu_s | 24.1 | 22.4 | 16.5 | 13.4 | 33.1 | 29.8 |
| cpu_s | 448.3 | 267.5 | 426.7 | 306.2 | 475.5 | 239.3 |

The cut is 40% at tt and 50% at ff. At ss it was 28% in the run of the table, where the unchanged
ring sweep read 183 s. The same bench at ss once the load average had fallen to 9 to 11 (`--out
build/c_ss`, commit 9384104, the same decks as 66f9006) printed every figure as in the table, with
cpu_s = 276.8 (ring 161.5, pump 32.1, PFD 21.6, divider 6.6, model 35.2, seeds 12.7), a cut of 35%.
At ss the ring sweep is unchanged, because its holds were sized there, and it is now close to 60% of
the bench. The next step at ss would be fewer ngspice starts in the seeds (28 decks at ss) or a
cheaper ring sweep, and neither was tried here.

With the planted fault half_source_mirror applied to a scratch copy of commit bc00600, whose decks at
ff differ from those of 66f9006 only in the PFD's 2 ps step, the bench at ff still locked and printed
mismatch_offset_ps = 14.2008 against its limit of 3 (14.2 ps in the last clean CI run), for 338 s of
CPU under the same load.

We also tried and dropped the following. A 4 ps ring step at ss, where the ring is 1.7 times slower
than at tt, read the bands 0.03% to 0.04% low against 3 ps and saved 17% of the sweep, but the code ceiling fell
from 18 to 17, the highest seed code from 21 to 20 and lock_time_us rose by 2.7% (`signoff sim
signoff/pll.toml model --corner ss --out build/m2_ss` at commit f9ff6e5). A 60 ps largest step in the
calibration run, from 40 ps, kept band and code but moved the lock time at ss by 1.1%, and at 100 ps
the model did not lock at tt. Larger ring steps with the step left to the truncation error (6 or 10 ps
at trtol 0.3 to 7) read 0.02% to 0.3% low. In the pump deck, a dummy source that put breakpoints into
each averaging window allowed a 200 ps step but saved only 1% of the time points, and at 400 ps the
currents moved by up to 0.55%. In the PFD
deck a 5 ps step moved the window threshold at tt from 37 to 36 ps. The divider deck at 5 or 10 ps
moved its delay by 1.2 to 5.4 ps. KLU was not kept, because factoring and solving take 3% of the ring
deck's run and nearly all the rest is the evaluation of the devices.

### Noise budget and transient-noise check at tt

At tt the bench goes on to the noise budget and the short transient-noise check, which took 225 s and
174 s of the 673 s of CPU in the clean-clone CI run of 8cf283f. doc/notes/noise.md gives each change
of their decks with its tolerance: one ring noise run a bias point instead of one a node, with direct
Newton given enough iterations that no operating point falls back on the transient op, the pump
on-time at a 50 ps largest step with chgtol, the kick run at 1.5 ps, the device noise at the four
frequencies that it reads, the floor without its zero current sources, and the transient check's
device bias taken from the ring noise run's operating points. The decks of the block fits, the
calibration and the seeds are unchanged, so the bench at ss and ff runs the same decks as before.

| Corner | CPU in the CI run of 8cf283f (s) | Before, this machine (s) | After, this machine (s) | Of which noise budget and check, before and after (s) |
|---|---|---|---|---|
| tt | 673 | 658.5 | 445.7 | 388.9, 195.8 |
| ss | 301 | 279.5 | 283.2 | none |
| ff | 233 | 217.3 | 219.4 | none |

Before is `signoff sim signoff/pll.toml model --corner C --out build/base_C` at commit 56fdbf4, whose
decks are those of 8cf283f. After is the same at commit 9573054 for tt (`build/final3_tt`) and at
61a05ae for ss and ff (`build/new_ss`, `build/new_ff`), all on the schematic netlists. The runs shared
the machine with the team's other runs at a load of 4 to 13 on its 8 cores, and the unchanged decks
moved by up to 22% between runs (the pump fit at tt read 45.4, 35.5, 46.8 and 39.2 s in four runs), so
the totals carry that spread. The tt bench at commit da60f9e, with the same decks, printed 449.4 s
(185.2 s in the noise budget and check), and at the two commits before it 432.5 and 484.5 s. The
whole bench at tt took 32% less than before on this machine. Counted on the noise budget and check
alone, the cut is 193 to 204 s, 29% to 30% of the CI run's 673 s. The planted fault
half_source_mirror, under which the model locks, runs the same noise decks at tt.

At ss and ff every printed figure is unchanged to its last digit. At tt every figure of the blocks,
the calibration, the linear loop and the seeds is unchanged to its last digit, and the noise figures
move by 0.18% at most (isf_mean_rad_per_fc), jitter_ps by 0.004%, noise_ratio by 0.09% and
jitter_transient_ps by 0.005% (doc/notes/noise.md). The tolerances there are 1% on every jitter,
noise ratio and sensitivity figure, 0.2 ps on the pump's on-time and 0.05 dB on the ring's levels.

We found no cut at ss and ff. The ring sweep's step and holds were set at ss (above), and the pump
and PFD decks were left as they are. Starting each seed code's nominal pump point from the probe
code's point instead of the loop's nodesets took as long (1.0 s a point, against 0.85 s up and
1.45 s down from the nodesets). The divider deck with chgtol and a 10 or 20 ps largest step took
more CPU than at 2 ps, because its clock edges hold the step short anyway.

## Pump fit bench

The pump fault needs a row of the model to move, and the model bench that held it reran at three
corners for 650, 283 and 297 s of CPU (tt, ss, ff, with the noise budget and the transient-noise
check at tt). The pump_fit bench (`benches/pump_fit.py`) runs only the two fits that the offset
needs, `fit_pump` at every code and `fit_pfd`, with the model bench's own decks and folders, side by
side through `pllsim.pool`. The ring fit, which costs more than both together, is left out, so the
bench has no linear loop and no code that the logic chose. It takes the ceiling from
`pllsim.trim.ceiling_code` on the mean of the fitted up and down currents at each code and the
corner's rscale (the highest code with I R of at most 60 mV). For every code from 1 to that ceiling
it computes `loop_model.mismatch_offset` over the reset pulse, and prints the worst, its code, the
reset pulse, the ceiling and its CPU. Code 1 is the lowest that `pllsim.trim.trim_code` loads, since
it never goes below 1. The trim reaches code 1 only for a loop gain count M above about 906 or a
ceiling of 0, against an M of 50 to 76 at the corners and codes of 14 to 36 over the 20 seeds.
The row fit_mismatch_offset holds the worst to at most 3 ps, like model_mismatch_offset at the
chosen code, which stays on the model bench.

Each figure below is one run of `signoff sim signoff/pll.toml pump_fit --corner C --out
build/pf1_C` on the schematic netlists of commit 56fdbf4, with the bench of the commit that adds
it and code 1 held for 20 ns (below). The reset pulse is the model bench's to the digit (47.49,
61.1839 and 37.4519 ps in its run at 66f9006, Simulation cost), as are the offsets at the codes that
the logic chose there, to the three decimals that this bench prints for each code (0.264, 0.712 and
0.013 ps at codes 22, 17 and 28, against its 0.2636, 0.7116 and 0.0128 ps).

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_pulse_ps | 47.49 | 61.184 | 37.452 |
| code_ceiling | 23 | 17 | 30 |
| mismatch_offset_ps, mismatch_offset_code | 0.671, 1 | 2.457, 1 | 0.440, 1 |
| Offset at code 2 (ps) | 0.519 | 1.602 | 0.347 |
| Offset at the ceiling (ps) | 0.262 | 0.712 | 0.030 |
| pump_cpu_s, pfd_cpu_s | 38.9, 23.4 | 38.2, 27.5 | 39.0, 24.4 |
| cpu_s | 62.8 | 66.5 | 64.1 |

The worst falls at code 1 at every corner, where the down current exceeds the up current by 1.5%,
4.2% and 1.2% (tt, ss, ff). From code 2 on the offset stays below 1.7 ps.

The first runs held code 1 for 3 ns like every other code, and read 4.044, 2.722 and 3.071 ps at
code 1, a miss at tt and ff. The cp bench's operating points at code 1 with vctrl at mid gave an up
current of 1.154, 1.373 and 1.126 µA against the fit's 1.077, 1.368 and 1.053 µA (`signoff sim
signoff/pll.toml cp --corner C`, commit 6f56ffa, schematic), while the down currents agreed within
0.1%. Code 1 follows code 0, where no leg carries current, and the up source at 1 µA had not charged
its mirror gates in 4 ns. The sweep now holds code 1 for 20 ns before its up window (PUMP_FIRST_SETTLE
in model/blocks_fit.py). The fit then reads 1.154 and 1.171 µA at tt, as the operating point does, and
every other code is unchanged in the printed digits (codes 2 to 63 at tt, compared line by line). The
model bench runs the same sweep, so its pump fit gains 17 ns of deck (about 4% of the sweep) and its
currents above code 1 stay as they were.

With half_source_mirror.patch applied to a copy of the project and `make netlists` there, the same
bench read a worst of 44.0, 58.1 and 34.7 ps (code 1), at ceilings of 27, 21 and 35, so the row
fails at every corner (before the 20 ns hold: 49.5, 58.4 and 39.2 ps, and 20.0, 28.7 and 13.5 ps at
the ceiling). Its CPU was 60.2, 62.6 and 128.5 s against the model bench's 650, 283 and 297 s with
the fault in the clean-clone CI run of 8cf283f. At ff the fit's first operating point from the
loop's nodesets failed under the fault and fell back on the bias nodesets, which adds about 62 s.
The fault check thus takes about 250 s in place of 1,230 s, and the clean bench adds about 190 s to
the spec check, a net cut of about 790 s.

## Pump sweep on the merged cells

The pump sweep (`fit_pump`, which the model, pump_fit and loop benches run) includes the cells with
each group of identical parallel transistors written as one instance with m=N (pllsim/netlist.py,
doc/notes/loop.md). Its seeds, which alter every instance, and the noise decks keep the cells as
drawn. The sweep took 37, 33 and 38 s of CPU at tt, ss and ff in the model bench of the two-core CI
run of commit 0bbd138 (doc/notes/cpu.md) and takes 4.9, 7.0 and 5.9 s in `signoff sim signoff/pll.toml model
--corner C --out build/mg_model` (tt) and `build/mg_model_C` (ss, ff) on this change (schematic,
with the loop and offset benches beside it on the 8 cores). Against the tolerances of Simulation
cost, every code, count and band is unchanged at every corner, and the largest moves are:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_time_us | 3.571 | 3.571 | 3.515 | 3.523 | 3.431 | 3.431 |
| bandwidth_mhz | 6.30825 | 6.30821 | 7.11827 | 7.12016 | 7.56201 | 7.56087 |
| phase_margin_deg | 63.6573 | 63.6573 | 63.3285 | 63.3268 | 61.206 | 61.2051 |
| mismatch_offset_ps | 0.263605 | 0.253975 | 0.711661 | 0.706686 | 0.0127891 | 0.0185794 |
| probe_down_ua | 16.1103 | 16.1078 | 18.0457 | 18.0455 | 15.7168 | 15.7152 |

mismatch_offset_ps moved by 0.0096 ps at tt, just inside its 0.01 ps. The pump_fit bench's
fit_mismatch_offset read 0.67134, 2.45675 and 0.441378 ps against 0.671058, 2.4574 and 0.440012 ps
(`build/mg_pump_fit`, `build/mg_pump_fit_C`), and its CPU fell from 56, 50 and 50 s to 29, 34 and
34 s. The jitter figures at tt moved by under 0.1% (jitter_ps 1.34893 to 1.34892), through the lock
voltage's 1 µV, and the transient-noise check's noise_floor_fs by 1.0% (0.059962 to 0.060581 fs) and
noise_ratio from 1.14058 to 1.13968. The clean-clone CI runs of commit b2eb63a (README) gave the
same figures as these runs in every printed digit but four of the noise budget at tt. In the run
at tt above the pump noise decks took their start from the merged cells, which the commit no longer
does, and the CI runs read jitter_pump_ps 0.225626 (0.225636 before), pump_on_time_ps 51.4183
(51.4224), jitter_bias_ps 0.000923015 and jitter_transient_ps 1.3672.

## Yield over 200 seeds

doc/notes/yield.md (generated by `make -j8 yield`, schematic pump currents through the model's trim
and linear loop) gives the model bench's seeds 1 to 200 at each corner. The trimmed bandwidth's mean
± 3 sigma is 5.12 to 7.54 MHz at tt and 6.15 to 8.35 MHz at ss, inside 4.5 to 9 MHz, but 5.42 to
9.59 MHz at ff, and at ff 7 of the 200 seeds trim above 9 MHz and one, seed 144, to 10.11 MHz, over
the row bandwidth_seeds_high's 10 MHz (the CI's seeds 1 to 20 reach 8.74 MHz). The phase margin's
mean - 3 sigma is 59.5 degrees or more at every corner.

Over the seeds the bandwidth follows the pump's up/down difference at the trimmed code (r = +0.84,
+0.73 and +0.86 at tt, ss and ff), far more than the current a code (r under 0.04). Seed 144 at ff
has up 12.9% above down, and the trim loads code 34 against the nominal 28, so even the weaker side
(41.5 µA) runs a third above the nominal 31.3 µA. That is the curvature term of the trim's error
budget (doc/notes/logic.md): with the up side stronger the forced windows drift above mid, onto the
flatter part of the ring's curve, M reads low and the code comes out high; with the down side
stronger M reads high and the weaker up side carries the loop, so the two terms cancel only in part.
No change to the trim has been made for this yet.

## Design failures

**d_cosim outputs arrived a nanosecond late.** The first wrapper test saw no output change in a
100 ps run. d_cosim delays its outputs by its `delay` parameter, 1 ns by default. The model sets it
to 1 ps.

**The pump sweep lost the bias.** Stepping the code in a DC sweep sent every point into gmin
stepping and then failed at code 2 in the bias cell, and a fresh operating point for every code
warned of a singular matrix for some codes, even with 1 pS from every node to ground. A transient
with each code held in turn replaced both.

**The ring fit stopped on a control step.** With 5 ps edges between points, the step of vctrl from
0.5 V to 0.2 V at a band change ended the transient with a time step too small at 16.5 ns. The
steps then took 20 ps.

**The early stop at lock read as an error.** A `stop when` on locked pauses the run with a
"doAnalyses: pause requested" line, which the shared runner rightly treats as a failed analysis. The
calibration run goes to its fixed end instead, which costs about 30 s of CPU.

**The lock window fit ran out of offsets at ss.** The first fit stepped the divider to 36 ps either
side. At ss the window (39 ps) read in lock at every one of them, and the fit rightly failed. It now
steps to 60 ps.

**A test hung in ngspice.** A test that handed d_cosim a logic file that did not exist ran in 2 s
alone, but in a full test run the ngspice process sat idle for 11 minutes until it was stopped. The
model now refuses a missing logic file before ngspice starts, and the test checks that refusal
without a simulation.

**The quadratic band curve undercounted the gain.** The first model passed a quadratic through each
band's frequencies at 0.2 V, mid and vdd - 0.2 V. The ring's slope peaks just below mid, so at tt the
fit gave 4.64 GHz/V at band 14's lock voltage, where the loop bench measured 7.76 GHz/V on the
transistor ring. The model's logic then trimmed pump code 32 against the transistor loop's 21, and a
model run at the loop's code would have responded about 40% too slowly. Each band is now measured at
eight control voltages and passed through a monotone cubic. A first try with six points, without
mid ± s/2, trimmed codes 20 and 22 at tt and ss but still put the gain at lock 8% low (7.10 GHz/V at tt).

**The eight-point ring sweep stopped on a control step.** With 20 ps edges the sweep ended with a
time step too small on the control source's branch, at tt at 281 ns (a band step, where vctrl did
not change) and at ss at 48 ns (a 24 mV step of vctrl). The three-point sweep had passed with the
same edges at every corner. At ss, 50 ps edges alone ran through, but 50 ps edges with corners only
where a source's level changes stopped at the same 48 ns, now on a band source's branch. The sources
now drive the ring through 10 Ω, vctrl holds 1 pF, and the steps take 50 ps with corners only where
the level changes.
Against the run at ss with 50 ps edges and ideal sources, the frequencies moved by 0.009% at most.

**The first PFD pulse was 8 ps short.** The reset line was first shortened by a guessed latch
delay of 8.6 ps. Aligned inputs then gave 22 ps for a 30 ps reset pulse. The measured latch delay is
0.9 ps.

**The pump deck stopped at the cold crossing.** At ss, 0.665 V and -40 °C (make crossings) the nominal operating point of the pump's down state warned of a singular matrix at the bias mirror during gmin stepping, and the bench fails on that warning. The up state had solved from the same nodesets. The down state now starts from the up state's operating point. In a scratch copy of the failing deck this gave the same down current (-9.98446 µA against -9.98448 µA) with no warning, and the model bench then ran through at that crossing.

**The ring fit ended short of its stop.** The ring deck printed its stop with six significant digits, while the check that the data reach the stop took the unrounded value and allowed 1e-6 of it. A loop bench at a crossing stopped on "ring.txt ends at 1.547e-08 s, before 1.547e-08 s". Every transient deck now prints its stop through `spice.deck_time`, which gives the text and the value it holds, and its reader checks that value.

**The pump transient started with uic lost the bias.** Started with uic from a .ic of every circuit node of the solved operating point, the pump's transient began with the devices' internal nodes at 0 V, which no .ic can reach, and code 1 then read no current at tt. The transient then solved its own operating point from a .nodeset of every node of the solved one, which at tt converged without gmin stepping, until the cold crossing below.

**A loop that never locked crashed the model bench.** With the planted fault that draws the pump's
source mirror at half size, the up current is half the down current, so the charge of a cycle
balances only about one reset pulse (46 ps at tt) away from aligned edges, outside the lock window's
27 ps. locked never rose in the 5 µs of the run at tt, and
the calibration stopped with an exception, which the sign-off counts as a crash rather than a
caught fault. The bench now reports locked = 0, with the band and code where the logic left the
loop, and leaves out the lock time, the linear loop, the seeds and the noise budget, which need a
lock point. A rise of cal_error also reads as locked = 0. The project's own row model_lock holds
locked to 1.

## The pump fit stopped at the cold crossing

With the rebuilt bias, pump and amplifier, `make crossings` (commit ae026e8) stopped the model bench at
the cold crossing (ss, 0.665 V, -40 °C). The pump fit solves the operating point of its first case and
judges it, then started the transient from a .nodeset of every node of that point. At this crossing the
transient's own operating point failed from that start: dynamic and true gmin stepping and source
stepping all failed, and the transient op stopped on "Timestep too small" at xpll.xbias.ref_mid. The
pump deck now holds every node at the solved values with .ic while the transient finds its first
point, without uic. The model bench then ran through at the cold crossing (commit 6a05aa3, figures
under Results) and at tt, ss, ff and both passive crossings.
