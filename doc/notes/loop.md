# Transistor loop notes

The whole transistor loop needs about 600 ns to settle the 100 ps reference step within 2 ps, which is
about 3,100 s of CPU a corner, so the loop bench splits the work into runs that each show part of
it. A settling run with the ring and divider fitted carries the step to its end, and two short runs
on transistors alone show the loop in lock and its first response to the step. Every figure names
its run in the bench's log (a line `run settling: ...`, `run step: ...` or `run lock: ...` before its
figures). The whole transistor run of 600 ns stays outside CI as `make loop-full`.

## Calibration and start

The bench first does what calibration will do at that corner, on the loaded ring (the divider's
clock buffer and first stage, and the output buffer into 50 fF) at a 1 ps step. It picks the band nearest 4.0 GHz at mid by
bisection, reads the gain between mid - 0.05 V and mid + 0.05 V, measures the transistor pump's up
and down currents at the probe code 14 with vctrl at mid, and takes the code that the logic would
load from pllsim/trim.py (the forced windows on the corner's filter, and round(1359 / M) under the
ceiling). It then finds the start voltage from the two gain points and two secant steps. The band
search alone runs at a 2 ps step, since it only compares bands with the target (see Simulation
cost). It then solves the operating point of bias, pump, filter and preset with vctrl
held at that voltage, because the whole loop has none (the divider's and PFD's dynamic nodes have no
DC path). Every run starts from that point with `uic`.

Each run follows an alignment run of the same deck with the pump off, for four and three quarter
reference cycles (two and three quarter for the lock run). It gives the divider edges at the PFD pin, the delay of the reference from its
source to the other pin (10.7 ps at tt), the ring's frequency over the last two cycles and vctrl
meanwhile. The run itself repeats those cycles exactly and places every reference edge so that it
reaches the PFD pin on the divider's edge. The pump turns on half a cycle before the next edge.

| Run | Blocks | Start | Length | Steps | Figures |
|---|---|---|---|---|---|
| settling | ring and divider fitted at the corner, the rest on transistors (no output buffer) | calibrated start, four cycles pump off, then the reference 100 ps late | 1 µs | paced, see below | lock_phase_ps, phase_ok_min |
| step | all transistors | as the settling run | 25 cycles after the release | 3 ps at most | per-cycle error for model_error_pct (step.csv) |
| lock | all transistors | in lock, two cycles pump off | 25 cycles, then 5 with the reference 20 ps late | 3 ps at most | freq_error_ppm, spur_dbc, power_mw, divide_count, correction_ok |

The bench prints each run's CPU (settling_cpu_s, step_cpu_s, lock_cpu_s and so on) and the largest
step that it took, read from the run's own time points (settling_step_ps, step_step_ps,
lock_step_ps). At the end it prints the sum of the runs' CPU (total_cpu_s) and its own wall time from
start to end (wall_s).

## Settling run

The ring and the divider are one behavioural block, spice/oscillator_fit.spice. It integrates the
ring's frequency less 4.0 GHz, so the state stays near zero over the microsecond, and makes div16 as
a tanh of the divided phase, one divider delay after every sixteenth ring cycle. The frequency is a
quadratic in vctrl through the four loaded-ring points nearest the lock voltage, out of the two gain
points, the two secant points and two points 10 mV either side of the lock voltage that also give
the spur's gain. At tt the fit passes within 3 ppm of its points and its gain at the lock voltage
is 7.76 GHz/V. The divider delay (72 ps at tt, from a clock rise at its input to div16) and the rise
time of div16 (11.8 ps) come from a 14 ns deck of the transistor divider at 4.0 GHz, loaded by its
copy of ref_rx. The ring's output tap has no behavioural counterpart, so the output buffer is left
out of this run, which is why it gives no power figure.

Everything else is on transistors: both copies of ref_rx, pfd, lock_window, bias, cp, cp_amp,
loop_filter and vctrl_preset. Between edges nothing switches and the steps may reach 50 ps, but the
PFD, pump and lock window need short steps. ngspice has no maximum step that varies with time, so
the reference source carries extra flat points (its waveform is unchanged), and ngspice stops at
each and goes on with a tenth of its last step. The points are 12 ps apart from 150 ps before to
400 ps after every rising edge and 150 ps either side of every falling edge, and 5 ps apart over the
first nanosecond and the last 30 cycles, which hold the figures. The lock window's sampling ends
about 190 ps after the edge, but with windows that ended at 300 ps trap stopped at ss 332 ps after an
edge, where the steps grew again (see Simulation cost). The settling run's alignment run
places its reference where the fitted div16 will rise, so its divider edges fall in the windows
too. The bench fails if a divider edge or a phase_ok change of the settling run falls outside them.

If ngspice stops on a short step, the bench repeats the run with gear at the same 50 ps, then with
trap at 20 ps, and only then at 5 ps (see Long steps stop the settling run). settling_retry counts
the repeats, and settling_stopped_cpu_s holds the CPU of the runs that stopped, which total_cpu_s
now includes.

We checked the pacing against a 1 ps maximum step on 60 ns of the same deck at tt (15 cycles after
the release, same start and reference, windows to 250 ps after the rising edge, scratch runs on the
netlists of the clean-clone CI run):

| Case | Spacing | Worst difference of the per-cycle error | Time points a ns |
|---|---|---|---|
| from the 100 ps step | 12 ps | 0.67 ps | 88 |
| started in lock | 12 ps | 0.50 ps | 88 |
| started in lock | 5 ps | 0.16 ps | 174 |
| started in lock, no pacing | 3 ps uniform | 0.53 ps | 333 |

A 1 ps step takes 1,000 points a ns. So the settling run gives up about 0.7 ps during the transient
and about 0.2 ps in its last 30 cycles.

The coarse points also move the static offset a little, which shows where the spacing changes. In
the bench runs below the error moved from 0.7 to 0.2 ps at tt, from -0.9 to -1.9 ps at ss and from
1.4 to 3.0 ps at ff when the last 30 cycles began. At tt and ss it was flat again within a few
cycles, but at ff it was still rising over the window (2.0, 2.4, 2.6, 2.8 and 3.0 ps every fourth
cycle), so lock_phase_ps at ff may read up to about 1 ps low. A longer fine tail would close that,
at about 2 s of CPU a cycle.

## Step run

This is the first 25 cycles of the old closed run: the same start and four cycles with the pump
off, then every reference edge 100 ps late. The per-cycle divider-to-reference error at the PFD pins
is written to step.csv, and everything the model needs to repeat the run (band, code, filter
voltages after the start, the ring's measured frequency and the vctrl it was measured at, the first
divider edge, the release and the reference edges at the pin) to step_start.json. model_error_pct
is the largest difference between the model's per-cycle error and the transistors', as a share of
the step (pllsim.loop.model_error_pct).

The model's blocks are fitted at the corner by the model bench's own decks, with the ring at the
step run's band alone. The pump sweep runs from code 0 up to one code past the run's, because the
sweep carries the bias's solution from code to code and the model interpolates the current between
neighbouring codes. Each code's current is then the same to the last bit as in the whole 64-code
sweep. The PFD deck runs its three aligned cycles and leaves out the 38 offsets that find the lock
window's threshold, since the model run reads no phase_ok. The reset pulse comes from the aligned
cycles, which run first either way, so it too is the same to the last bit.

The transistor runs take at most 3 ps a step, against 1 ps in the old closed run. A coarser step
slows the ring itself: at tt the loaded ring gives 4.0016 GHz at 1 ps, 4.0009 GHz at 2 ps and
3.9997 GHz at 3 ps at the same vctrl. The runs measure that frequency in their own alignment run and
the model takes it from there, so it does not show in the figures. With vctrl moved so that the 2 ps
and 3 ps runs started at the 1 ps run's frequency, the first 12 cycles after the step stayed within
0.34 ps (2 ps) and 0.45 ps (3 ps) of the 1 ps run (scratch runs at tt on the netlists of the
clean-clone CI run).

The lock plot shows the step run against the settling run. They part in the first 25 cycles by up to
about 10 ps, because at tt the transistor ring at a 3 ps step starts 305 ppm slower than the fitted
ring from the same state (3.99946 against 4.00068 GHz), and the loop takes several cycles to answer
a frequency error. The settled figures do not depend on it, since the
loop settles C1 wherever the ring needs it.

## Lock run

The lock run starts in lock and counts 25 cycles from the release, the last 20 of which are the
window for freq_error_ppm, spur_dbc and power_mw. A frequency error at the start decays only with
R C1 (175 ns), so the start voltage takes one more secant step, on the ring inside the loop: from
the alignment run's frequency and the vctrl it was measured at, with the gain of the last two
calibration points. A short alignment run at that voltage then places the reference. divide_count is
the count of clk_out rising edges in each of the 25 reference cycles farthest from 16. The cycle
boundaries are the reference edges at the pin, all moved by one shift that puts them half an output
period from the output edges, so an output edge that happens to sit on a reference edge cannot be
counted twice.

After the 25 cycles the reference moves 20 ps late. The divider then leads by 20 ps, the pump
pulls vctrl down, and the divider's edge moves later towards the reference. correction_ps is how
far the divider-to-reference error moved the way of the offset from the first edge after it to the
fifth, and correction_ok is 1 when that is at least a tenth of the offset. A pump wired backwards
moves the error the other way and reads 0, and so does a pump that does nothing.

## Runs side by side

Calibration runs its ring decks in turn, because each picks the next control point, and the operating
point needs its result. After that the runs wait on one another only in a few places, so the bench
goes through three more steps and runs everything within a step side by side through pllsim.pool:

| Step | Side by side | Needs |
|---|---|---|
| alignment | the alignment run | the operating point |
| spur decks | the loaded ring 10 mV either side of the lock voltage (spur_low, spur_high) | the lock voltage, from the alignment |
| main runs | settling (divider deck, settling alignment, settling run), step (step run, model block fits, model run) and lock (lock alignment, lock run) | the ring fit and the gain at the lock voltage, from the spur decks |

The runs of one job go in turn, since each needs the one before it (the model repeats the step run's
start). The settling job comes first, since it is about as long as the step job and a repeat after
a stop on a short step makes it the longest by far. The pool starts its first job at
once and the others only while fewer ngspice processes than cores run on the machine. With every
core busy the jobs therefore run in turn as before, and in a sign-off run the loop's side runs wait
until the short benches have ended.

Each run keeps its figures in a log of its own, and the bench prints the logs in the order of the
table, each under its `run ...` line, once the runs of its step have ended, so the log reads the
same whichever run ends first. A run that fails still fails the bench. The pool raises the first
error in job order once the runs that had started have ended, and the bench prints what every run had
reported before it exits non-zero. tests/test_loop_bench.py checks the order of the logs with runs
that end in reverse order, the CPU sum, the spur gain with either ring deck ending first, and a
failure in each job and in a spur deck.

We ran the bench through `signoff sim signoff/pll.toml loop --corner X --out build/NAME` on the
schematic netlists, once from a copy of the version that ran everything in turn (commit e2cebc0) and
once with the runs side by side. Other simulations shared the 8 cores throughout. The older version
prints no wall_s, so its wall time is the elapsed time of `signoff sim`, which runs about 2 s longer
than the bench.

| Corner, case | In turn: CPU (s) | In turn: wall (s) | Side by side: CPU (s) | Side by side: wall (s) |
|---|---|---|---|---|
| tt, one after the other | 841.0 | 849 | 1,007.0 | 620.3 |
| tt, both at once | 876.0 | 1,003 | 889.2 | 943.1 |
| ss | 885.7 | 941 | 941.5 | 755.4 |

The ss run in turn is the loop bench of the clean-clone CI run of commit f09ea88, which is the same
bench, with its wall time from the times of its run folder's files. Every other figure (36 a corner,
among them lock_phase_ps, freq_error_ppm, spur_dbc, power_mw, model_error_pct and correction_ps) was
equal to the last printed digit at tt in all four runs and at ss against the CI run, and every loop
row was met at ss. So the change moves only the times.

The CPU follows the load on the machine rather than the split. The load average rose from 1 to 10
during the first tt run in turn, and 4 to 23 ngspice processes ran on the machine during the others.
Calibration runs alone in both versions, yet in the first tt pair it took 34.2 s before and 42.2 s
after, 23% more, against 20% more for the whole bench. Run at the same time, the two versions
differed by 1.5%.

The wall time depends on idle cores. In the first tt pair the three main jobs ran side by side for
430 of the bench's 620 s and the wall time fell by 27%. In the second the machine held 8 or more
ngspice processes nearly throughout, the pool gave the bench a second core for only about 95 s, and
the wall time fell by 6%. At ss two jobs ran side by side for 386 s while the third waited for a
core. With every core free the bench would take about 340 s at tt: calibration, alignment and spur
decks, then the longest job (about 270 s, the step run with the model), estimated from the CPU
figures of the run in turn.

## Results and CPU

Each corner ran once through `signoff sim signoff/pll.toml loop --corner X --out build/loop_sim_X`
on the schematic netlists, the three corners side by side while other work loaded the machine
(load about 4 on 8 cores).

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| Band, pump code | calibration | 14, 21 | 2, 22 | 31, 21 |
| lock_phase_ps | settling | 0.42 | 1.92 | 3.05 |
| phase_ok_min (share of vdd) | settling | 0.946 | 0.945 | 0.947 |
| freq_error_ppm | lock | 9.3 | 15.8 | 23.6 |
| spur_dbc | lock | -100.4 | -88.6 | -87.9 |
| power_mw | lock | 3.74 | 2.42 | 5.59 |
| divide_count | lock | 16 | 16 | 16 |
| correction_ps, correction_ok | lock | 4.84, 1 | 5.66, 1 | 5.51, 1 |
| Error at the 25th cycle after the step (ps) | step | 21.6 | 20.8 | 43.8 |

| CPU at tt (s) | |
|---|---|
| calibration (nine loaded-ring decks at 1 ps) | 135 |
| alignment, all transistors, 19 ns | 82 |
| spur ring decks, settling alignment, divider deck | 45 |
| settling run, 1 µs | 534 |
| step run, 116 ns | 372 |
| lock alignment and lock run, 11 ns and 128 ns | 384 |
| total | 1,552 |

That is 26 minutes, against about 68 minutes for the single 500 ns transistor run in the last
clean-clone CI run. ss took 1,557 s and ff 1,451 s. The step run at ff ends 43.8 ps from the
reference after 25 cycles because its ring started 740 ppm slow (3.99703 GHz at the calibrated
start), so the phase step comes with a frequency step. In the settling runs the step had settled
by 1 µs at every corner, apart from the shift at ff described above.

## Simulation cost

In the clean-clone CI run of commit 213b47e the loop bench took 2,421, 3,477 and 2,450 s of CPU and
1,433, 3,433 and 2,261 s of wall at tt, ss and ff, with eight bench-corners side by side. The ss
figure is the longest wall time of the sign-off and sits 167 s under the bench's 60-minute limit.
It was that long because the settling run stopped on a short step at ss and its repeat at a 5 ps
largest step took 1,905 s of CPU, three times a run at 50 ps. That total also left out the CPU of
the run that stopped.

The settling run now starts exactly as before, so a corner where trap runs through gets the same
deck and the same figures. After a stop it repeats with gear at the same 50 ps, then with trap at
20 ps, and only then at 5 ps. We ran the ss settling deck of the CI run of commit f3bc08d (same
cells and decks as 213b47e) by hand, four runs side by side while the machine carried a load of 15
to 29 on its 8 cores:

| Settling run at ss | Result | Time points | lock_phase_ps | phase_ok_min | CPU (s) |
|---|---|---|---|---|---|
| trap, 50 ps, as the bench's first run | stopped at 928.516 ns, cause unrecorded | 90,516 | | | 793 |
| trap, 50 ps, KLU | stopped at 928.516 ns, trouble with node force_up | 90,516 | | | 686 |
| gear, 50 ps | ran through | 103,809 | 1.443 | 1.000 | 795 |
| trap, 20 ps | ran through | 127,031 | 1.368 | 1.000 | 923 |
| trap, 5 ps (CI run of 213b47e) | ran through | | 1.32 | 1.000 | 1,905 |

The first run stops at ss, 332 ps after a rising reference edge and so 32 ps past the end of its
window, with either solver and on the same time point. Gear then takes about 6% more points than
trap would have (90,516 points scaled from 928.5 ns to 1 µs) and 42% of the CPU of the 5 ps
repeat, though the two CPU figures come from different loads. Its lock_phase_ps reads 0.12 ps
above the 5 ps run. We hold a repeat's figures to 0.3 ps of lock_phase_ps and 0.01 of
phase_ok_min against the 5 ps run, which is about what the 12 ps marks already give up against a
1 ps step (see Settling run), and both repeats meet it. The settling job at ss thus costs about
793 + 795 s against 793 + 1,905 s before, 1,110 s less, which takes the bench from 3,477 to about
2,370 s of CPU as the 213b47e run counted it (32% less) and its wall from 3,433 to about 2,320 s.
The printed total_cpu_s now adds the stopped run, so it will read about 3,160 s.

While we measured, the machine carried a load of 20 to 29 on its 8 cores for an hour, and the CI run
of commit f3bc08d stopped its own loop bench at the 60-minute limit at tt, ss and ff with the
settling runs at 887, 886 and 646 ns, so that run has no loop figures. Once the load fell to about
10 we ran `signoff sim signoff/pll.toml loop --corner X --out build/loop_X` at tt, ss and ff side
by side on this version (schematic). At every corner its alignment, settling alignment and first
settling decks equal those of the f3bc08d run with the paths taken out, and at ss its step.csv is
identical. At tt the settling run ran through on trap, and every figure equals the 213b47e run's to
its printed digits (lock_phase_ps 1.97, phase_ok_min 1.000, freq_error_ppm 3.9, spur_dbc -88.0,
power_mw 3.79, divide_count 16, correction_ps 6.2, model_error_pct 6.1), in 2,476 s of CPU and
1,416 s of wall against 2,421 and 1,433 s. At ff the settling run also ran through on trap, and every
figure equals the 213b47e run's (lock_phase_ps 1.30, phase_ok_min 1.000, freq_error_ppm 0.7,
spur_dbc -86.3, power_mw 5.65, divide_count 16, correction_ps 7.4, model_error_pct 13.0), in
2,455 s of CPU and 2,161 s of wall against 2,450 and 2,261 s. At ss the first run stopped at
928.516 ns as above and the gear repeat ran through with lock_phase_ps 1.44 and phase_ok_min 1.000.
Every other figure equals the 213b47e run's (freq_error_ppm 34.2, spur_dbc -86.3, power_mw 2.44,
divide_count 16, correction_ps 5.5, model_error_pct 4.5). The bench took 2,432 s of printed CPU and
2,207 s of wall against 3,477 and 3,433 s. That print left out the stopped run (793 s on the hand
run), because ngspice exits non-zero on the stop and the runner dropped the CPU of such a run. The
runner now keeps it, so settling_stopped_cpu_s and total_cpu_s will carry it from the next run on.

tests/test_loop_runs.py checks gear on the fitted oscillator alone, with vctrl swinging 30 mV at
25 MHz. At a 50 ps largest step its excess phase stays within 0.1 ps of a 1 ps trap run (0.035 ps
measured), while trap at 50 ps lags by about half a step of the swing (1.6 ps). Gear is therefore
no source of error in the fitted ring, and the settled figures, which the loop sets at the PFD,
follow the transistors.

Tried and dropped, each on scratch copies of that CI run's decks:

| Change | What it gave | Why dropped |
|---|---|---|
| gear on every settling run and its alignment | the ff bench stopped at 52.3113 ns at 50 ps and again at 20 ps, while the trap run of that CI run went on to 646 ns | moves the stop to another corner |
| marks 20 ps apart outside the first nanosecond and the last 30 cycles | 13,055 source points against 19,433, and 66 time points a ns over the first 158 ns at tt | trap stopped at 158.185 ns, 19 ps after a falling edge of the reference source |
| transistor runs at a 4 ps largest step | 15% less CPU on 5 ns of the tt alignment (16.9 against 19.9 s), 3.6 against 3.4 Newton iterations a step | the loaded ring ran 420 ppm slower (2.09 ps over 20 clk_out cycles), which moves every figure of the step and lock runs |
| reltol 2e-3, vntol 1e-5 or both on the transistor runs | 1 to 4% fewer Newton iterations, no less CPU | no gain |

The ss stop lies 32 ps past the end of a rising edge's window, where the steps grow again. With the
windows carried to 400 ps after every rising edge, the same ss deck ran through on trap at 50 ps
(113,410 points, lock_phase_ps 1.369, phase_ok_min 1.000, 863 s of CPU at a load of about 10 to
18). That is 16% more points than a trap run that does not stop, and 58% of the stopped run and
gear repeat together.

The transistor runs take their 3 ps largest step throughout (6,400 points in 19 ns of alignment),
and 92% of their CPU is the device load, so only fewer steps or fewer devices would make them
cheaper. A bounded step inside the settling run's windows without a mark at every 12 ps, where
ngspice cuts each step to a tenth, would roughly halve that run, but it needs a way to pace ngspice
that we have not found.

### Windows to 400 ps after the rising edge

The settling run's windows now reach 400 ps after every rising reference edge, and its alignment
run takes the same points. We ran `signoff sim signoff/pll.toml loop --corner X --out build/loop_X`
at commit dedfa6c, the three corners side by side on the schematic netlists, while other work held
the load at 8 to 15 on the 8 cores. Before is the loop bench of the clean-clone CI run of commit
8cf283f (doc/notes/cpu.md), which ran eight bench-corners side by side. The settling figures are from the
ring and divider fitted and the rest on transistors, every other figure from the transistor runs.

| Figure | Run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| lock_phase_ps | settling | 1.97 | 1.95 | 1.44 | 1.37 | 1.30 | 1.46 |
| phase_ok_min | settling | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| settling_retry | settling | 0 | 0 | 1 | 0 | 0 | 0 |
| freq_error_ppm | lock | 3.9 | 3.9 | 34.2 | 34.2 | 0.7 | 0.7 |
| spur_dbc | lock | -88.0 | -88.0 | -86.3 | -86.3 | -86.3 | -86.3 |
| power_mw | lock | 3.79 | 3.79 | 2.44 | 2.44 | 5.65 | 5.65 |
| divide_count | lock | 16 | 16 | 16 | 16 | 16 | 16 |
| correction_ps | lock | 6.2 | 6.2 | 5.5 | 5.5 | 7.4 | 7.4 |
| model_error_pct | step, model | 6.1 | 6.1 | 4.5 | 4.5 | 12.9 | 12.9 |
| settling time points | settling | | 113,816 | | 113,400 | | 113,729 |
| settling_cpu_s | settling | | 882 | | 896 | | 879 |
| total_cpu_s | bench | 2,179 | 2,151 | 2,826 | 2,211 | 2,089 | 2,219 |
| wall_s | bench | 1,855 | 2,574 | 1,965 | 2,025 | 1,815 | 2,495 |

The settling run ran through on trap at 50 ps at every corner. We hold lock_phase_ps to 0.3 ps and
phase_ok_min to 0.01 of a run at a 5 ps largest step. At ss that run is the CI run of commit 213b47e
(1.32 ps), and 1.37 ps is 0.05 ps from it. At tt and ff we ran the settling decks of these runs once
more by hand with only the largest step changed to 5 ps (scratch copies, both side by side at a
load of about 5, 263,125 and 263,077 points, 1,684 and 1,665 s of CPU):

| Settling run | tt lock_phase_ps | tt phase_ok_min | ff lock_phase_ps | ff phase_ok_min |
|---|---|---|---|---|
| 5 ps largest step, 400 ps windows | 1.435 | 0.99988 | 1.485 | 0.99982 |
| trap at 50 ps, 400 ps windows (bench) | 1.952 | 0.99987 | 1.464 | 0.99981 |
| trap at 50 ps, 300 ps windows (CI run) | 1.97 | 1.000 | 1.30 | 1.000 |

At ff the bench's run is 0.02 ps from the 5 ps run. At tt it reads 0.52 ps above it, and the CI run
with 300 ps windows read 0.53 ps above, so the 50 ps runs at tt already missed the 0.3 ps that we
hold a repeat to before this change, which moved tt by 0.02 ps. That is within the 0.67 ps that the
12 ps marks gave up against a 1 ps step on the 60 ns check (see Settling run), but it is more than
we had taken the run to give up over its last 20 cycles. The lock rows allow 10 ps, so no row
changes, but the tolerance that this note states for the settling figures holds at ss and ff only.
Every figure of the step and lock runs is equal to the printed digit, as it must be, since those
decks did not change. At ss the bench no longer pays for a stopped run (746 s in the CI run) and a
gear repeat, and its total fell by 615 s (22%). At tt and ff the settling run takes about 16% more
points than before, which by the ss hand runs is about 120 s of CPU a corner. The printed totals
moved by -28 and +130 s there (-1% and +6%), which is within what the load moves them (in Runs side
by side the same calibration took 23% more CPU at a higher load). The wall times are longer than in
the CI run because the bench's pool found few idle cores and ran its jobs mostly in turn.

### Shorter model fits and a coarser band search

Two smaller cuts keep every figure to the last printed digit. The step job's model fits now run the
pump sweep from code 0 to one code past the run's and the PFD deck's aligned cycles alone (see Step
run). Before the change these fits took 31 to 37 s (pump) and 21 to 24 s (PFD) a corner. The band
search of calibration reads its bands at a 2 ps step. That reads the loaded ring 136 to 208 ppm slow
near 4 GHz, and up to 470 ppm slow at 6.5 GHz (ff, band 15), against band steps of several percent.
A band within that error of the target is the nearest one, so the pair that ends the search still
holds the nearest band, and if the two bands' distances from the target differ by less than 0.2% of
it, both are read again at 1 ps. tests/test_ring_loop.py has a pair that the 2 ps reading alone
would pick wrongly.

We ran both on scratch decks of the runs above at every corner first: the pump currents at every
code of the shorter sweep and the reset pulse were equal to the bit to those of the whole decks,
and the search ended on the same band. We then ran `signoff sim signoff/pll.toml loop --corner X
--out build/loop2_X` at commit 39e4275, the three corners side by side at a load of about 9, with
ss started when the run above ended there and tt and ff 10 minutes later. Every figure (51 a corner)
equals the run at commit dedfa6c to its six printed digits, settling_retry included, apart from
the CPU and wall times.

| CPU (s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| calibration_cpu_s | 41.2 | 28.1 | 41.3 | 27.1 | 47.3 | 33.0 |
| model_pump_cpu_s | 37.3 | 16.6 | 32.1 | 9.6 | 30.8 | 15.2 |
| model_pfd_cpu_s | 21.4 | 2.3 | 23.9 | 2.7 | 22.3 | 2.3 |
| these three | 99.9 | 47.0 | 97.3 | 39.4 | 100.4 | 50.5 |
| settling_cpu_s | 882 | 895 | 896 | 880 | 879 | 885 |
| total_cpu_s | 2,151 | 2,173 | 2,211 | 2,064 | 2,219 | 2,198 |
| wall_s | 2,574 | 1,138 | 2,025 | 1,185 | 2,495 | 1,151 |

The three changed parts cost 50 to 58 s less a corner, about 2.5% of the bench. The totals move
less cleanly, because the unchanged runs moved by up to 50 s each with the load (lock_cpu_s 515
against 564 s at tt). With fewer other runs on the machine the pool ran the three main jobs side by
side, and each bench took about 19 minutes of wall.

### Parallel transistors merged

The cells draw a wide device as unit instances side by side, so that the mismatch decks can give
each its own offset: the pump's feed mirror is sixteen instances with the same four nodes, and the
pump, amplifier and bias hold 444 transistors, most of them in such groups. Every deck of this bench
alters no instance, so it now includes the cells with each group of identical parallel transistors
(same model, nodes and parameters) written as one instance with m=N (pllsim/netlist.py, the
netlist that signoff hands the bench, merged once a bench-corner into its folder). N instances in
parallel carry exactly N times the current and charge of one, which is what m=N gives in ngspice's
OSDI devices. The cells go from 627 instances to 244, the settling deck from 598 transistors to
215, and the device evaluation was 92% of a transistor run's CPU. Mismatch decks (offset seeds, the
buffer and cp benches' seeds, the model's seeds) and the noise decks, which list each device's
noise, keep the cells as drawn. So does the offset bench as a whole, whose codes and windows are
compared with its seeds, and the analog operating point that it shares with the noise budget
(pllsim.loop.analog_operating_point takes the drawn cells unless a deck asks).

Only transistor lines inside a subcircuit are merged, and only those that end on their own line and
carry no multiplier of their own. The merged instance keeps the first one's name and place, and the
instances that it stands for are gone from the merged netlist, so a deck that alters them must take
the netlist as drawn.

tests/test_netlist.py merges three parallel transistors in a made-up cell and runs both netlists in
ngspice: the load voltage and the supply current agree within 1e-6 of their largest value, and a
merge that dropped one instance fails. On 60 ns of the tt settling deck of the two-core CI run of 0bbd138 (a
scratch copy with only the include changed), both netlists wrote 7,012 time points, the divider's 15
rising edges agreed within 5 fs and vctrl within 0.7 µV, in 15.5 s of CPU against 54.9 s.

The tolerance for this change is that of a run on the same circuit: every figure of the transistor
runs within 0.01% or 0.001 ps, and the settling figures within the 0.3 ps and 0.01 that this note
holds a repeat of the settling run to. Before is the two-core clean-clone CI run of commit 0bbd138
(doc/notes/cpu.md); after is `signoff sim signoff/pll.toml loop --corner X --out build/mg_loop` (tt) and
`build/mg_loop_X` (ss, ff) on this change, schematic netlists, with the offset, model and pump_fit
benches beside them on the 8 cores. The CPU before was measured two bench-corners to two cores, so
it reads a few percent above an 8-core run (1,843, 1,791 and 1,919 s in the 8-core CI run).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_phase_ps | 1.95245 | 1.96633 | 1.36897 | 1.36896 | 1.46384 | 1.46381 |
| phase_ok_min | 0.999874 | 0.999874 | 0.999896 | 0.999896 | 0.999808 | 0.999813 |
| freq_error_ppm | 3.92947 | 3.92956 | 34.2386 | 34.2394 | 0.684293 | 0.684222 |
| spur_dbc | -88.0105 | -88.0105 | -86.3066 | -86.3067 | -86.2788 | -86.2788 |
| power_mw | 3.78617 | 3.78617 | 2.44437 | 2.44437 | 5.6505 | 5.6505 |
| divide_count | 16 | 16 | 16 | 16 | 16 | 16 |
| correction_ps | 6.19973 | 6.19978 | 5.49268 | 5.49264 | 7.36341 | 7.36339 |
| model_error_pct | 6.08169 | 6.08169 | 4.46784 | 4.46785 | 12.9412 | 12.9412 |
| settling time points | 113,816 | 113,810 | 113,400 | 113,370 | 113,729 | 113,644 |
| settling_cpu_s | 785 | 282 | 796 | 310 | 788 | 308 |
| step_cpu_s | 463 | 209 | 438 | 230 | 460 | 244 |
| lock_cpu_s | 482 | 223 | 483 | 249 | 522 | 254 |
| align_cpu_s, lock_align_cpu_s | 67, 36 | 36, 20 | 77, 43 | 42, 19 | 80, 40 | 49, 21 |
| total_cpu_s | 1,936 | 850 | 1,930 | 937 | 1,997 | 966 |
| wall_s | 1,530 | 376 | 2,128 | 424 | 1,924 | 442 |

Band, code, calibration voltages and every count are unchanged. The largest move is lock_phase_ps at
tt, +0.014 ps, and every figure of the step and lock runs moved by less than 0.01%. The settling
run ran through on trap at every corner (settling_retry 0). The bench's CPU fell by 52 to 56%.
Calibration (the ring decks and the pump's probe point) and the model run's ring, PFD and divider
fits keep the drawn cells, whose instances there have little or nothing to merge; the model run's
pump sweep takes the merged cells (doc/notes/model.md).

## Whole transistor loop (make loop-full)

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

![lock, whole transistor loop](../plots/lock_full_tt.png)

The plot is the tt run of `make loop-full` above: vctrl and the divider-to-reference edge error at
the PFD pins (schematic).

## Filter for the corners and crossings

The trim first picked the pump code from the oscillator gain alone, so after trim the loop gain still followed
the pump's unit current, which the beta multiplier makes proportional to absolute temperature. With
the first scaled filter (2.5 kΩ, 70 pF, 4.4 pF) the model bench gave 9.65 MHz and 51.9 degrees at ss
(125 °C), the least margins of any rows that were met, and 5.24 MHz at the passive_high crossing.
The filter is now 2.2 kΩ, 70 pF and 3 pF. The lower resistor brings the bandwidth down by about 12%
everywhere, which centres the range over the corners and crossings in the 4 to 10 MHz window, and the
smaller ripple capacitor moves the pole from 15 to 25 MHz, well above the unity-gain frequency, which
lifts the phase margin at ss. C1 stays at 70 pF, because at 83 pF (the same zero with the lower
resistor) the preset's C1 time constant at ss reached 10.08 ns against the preset bench's 10 ns.

We chose the values with model/linear_loop.py from the oscillator gain and pump current that each
model run printed (the CI run of commit 57601f5, make wire-study and make crossings at commit
866e02c). The new columns are computed, not run. At the cold crossing the run printed its nominal
figures and then stopped in its mismatch stage (doc/crossings.rst).

| Case | Gain (GHz/V) | Pump (µA) | Bandwidth, first filter (MHz) | Phase margin, first filter (deg) | Bandwidth, new filter (MHz) | Phase margin, new filter (deg) |
|---|---|---|---|---|---|---|
| tt | 7.73 | 21.0 | 6.14 | 59.9 | 5.26 | 63.1 |
| ss | 8.34 | 26.7 | 9.65 | 51.9 | 8.99 | 61.3 |
| ff | 9.06 | 20.4 | 5.73 | 57.5 | 5.13 | 57.3 |
| tt, 0.30 fF | 7.64 | 22.1 | 6.39 | 59.8 | 5.47 | 63.3 |
| ss, 0.30 fF | 8.27 | 26.7 | 9.58 | 52.1 | 8.90 | 61.4 |
| ff, 0.30 fF | 8.99 | 20.4 | 5.69 | 57.5 | 5.10 | 57.2 |
| cold | 12.01 | 10.1 | 5.42 | 59.6 | 4.62 | 64.7 |
| hot | 5.37 | 51.7 | 8.59 | 58.7 | 7.41 | 61.1 |
| passive_low | 6.26 | 44.2 | 8.55 | 58.8 | 7.38 | 61.1 |
| passive_high | 8.66 | 13.5 | 5.24 | 59.8 | 4.47 | 64.6 |

The least bandwidth margin goes from 3.5% (ss) to 10% (ss), with 12% at the low end
(passive_high), and the least phase margin from 1.9 to 7.3 degrees (ff). The change costs no devices
or power and 1.4 pF less capacitance. It does not help the seed rows, which stay missed because the
pump current spreads about 5 to 1 over the seeds. Computed the same way from the CI run's seeds, the
bandwidth over seeds becomes 1.75 to 12.07, 3.40 to 14.47 and 1.48 to 14.15 MHz (tt, ss, ff, against
1.84 to 13.09, 3.94 to 13.88 and 1.50 to 16.07), and the least phase margin over seeds 44.8, 53.9
and 28.7 degrees (against 47.6, 42.7 and 31.3). It falls at tt and ff because the seeds with the
least current cross over closer to the zero, which the lower resistor moves up by 14%.

## Design failures

### A frequency error at release settles with R C1

The first closed runs held the preset at mid for four cycles and released with the 100 ps step. At tt
the ring at mid ran 0.19% fast, which needs vctrl about 1 mV lower. The proportional path turns a
phase error e into an average vctrl offset of Icp R e / Tref (12.5 uV a ps at code 10), so the loop
sat about 80 ps off while C1 slowly took up the 1 mV, and that error decayed with R C1 (175 ns at
tt, 250 ns at ss). After 400 ns the last 20 cycles still showed 20.5 ps at tt, and at ss, which
started 1.8% fast, 145 ps (loop bench, schematic, first run). The phase step alone settles much
faster.

We now start the loop the way the plan describes it: at the band and pump code that calibration
gives, and at the lock voltage, with the pump off for the first cycles. The bench takes
calibration's projection from the two gain points and refines it with two secant steps on the
loaded ring, forces that voltage on vctrl and C1 as the initial state, and leaves the preset open.

### The whole loop has no operating point

ngspice found no DC solution for the loop because the TSPC divider and the PFD's dynamic nodes have
no DC path. The bench solves the operating point of the bias, pump, filter and preset alone, with
vctrl forced to its start voltage, and starts the transient from those node voltages with `uic`.
The digital nodes start at zero and settle in the first reference cycles, while the pump is off.

### CPU time

The loop holds 267 FinFETs and every step is 1 ps, so 400 ns is 400,000 steps at several
milliseconds each. The first runs took 2,570 s of CPU at tt and ss with the earlier 112-device PFD and
lock window, on a loaded machine. The leaner PFD and lock window (63 devices) came in for that reason.

`make loop-full` at a 1 ps largest step, the three corners side by side with other runs on the
machine, reached about 590 of its 600 ns and was then stopped by signoff's 120-minute time-out at every
corner, so it gave no figure (commit e71c125). It now takes the 3 ps largest step of the lock and step
runs, and its time-out is 180 minutes. At commit 57601f5 the three corners side by side then took
2,998, 2,971 and 3,080 s of CPU (tt, ss, ff) and gave 1.27, 0.62 and 1.44 ps over the last 20
cycles (README).

The runs with every block on transistors (alignments, step, lock and `make loop-full`) now solve with
KLU in place of ngspice's default sparse solver. On the first 10 ns of the lock run at tt (the deck of
the clean-clone CI run of commit 47e771d, scratch copies) both solvers took the same 3,383 time
points, the clk_out and divider edges agreed to 1e-5 ps, and KLU took 41.7 s of CPU against 53.3 s.
On the settling run, whose ring and divider are behavioural, and on the ring and offset decks, the
same comparison showed no gain (91.2 against 91.6 s, 56.1 against 56.0 s, 48.5 against 48.9 s), so
those keep the default solver.

### A static phase offset of about 11 ps

Started at the lock voltage, the loop at tt overshoots to +25 ps about 150 ns after the step and
then settles towards a static offset near 11 ps, with the divider lagging (loop bench, tt, 15.3 ps
over the last 20 cycles at 400 ns). At ff the offset is larger (30.9 ps at 400 ns). A short probe
of ref_rx, PFD, pump and buffer alone, with vctrl held at 0.357 V by a source and both inputs
switching together, shows where it comes from: the pump delivers a net -0.08 fC a cycle at zero phase
error, and +0.10 fC with the divider 10 ps late, so its charge balances about 4.5 ps late at code 22
(scratch run at tt, pump code 22, outside the benches). With the inputs aligned at the PFD pins, dn
rises 2.5 ps before up and falls 1.3 ps after it, so the dn pulse is 3.8 ps longer (49.4 against
45.6 ps), which accounts for the whole net charge. Being a pulse-width difference, it scales with the
pump current, so it costs about 4 ps of offset at any code. In the loop the divider's TSPC output drives the PFD's div input while
ref_rx drives its ref input, so the two inputs also see different edges, which we take to be the
rest of the 11 ps. The next step is to balance the PFD's up and dn paths, drive the div input
through a copy of the reference receiver, and measure the remaining offset with that probe at every
corner before the loop runs again.

The probe showed more than the PFD's pulse widths. With identical edges at both pins the pump itself
delivered a charge a cycle that moved with its code, because the up idle switch turned off before the
up switch turned on and the source current piled up on the switch node (doc/notes/charge_pump.md).
The divider's output now passes a copy of ref_rx, the pump steers with small switch nodes and a
delayed up idle switch, and the filter is scaled for twice the current. The offset bench gives 0.1 ps
at tt at the trimmed code 21. The loop bench at tt then settles the 100 ps step to 2.28 ps over the
last 20 cycles of a 500 ns run, with phase_ok at 0.95 of vdd or more over those cycles
(`signoff sim signoff/pll.toml loop --corner tt`, schematic, 3,003 s of CPU for the closed run). The
same run read at earlier windows gives 10.2 ps at 300 ns, 4.8 ps at 400 ns and 3.4 ps at 450 ns, so
the remaining error is the settling tail of the step and not an offset. That run had an earlier
netlist of the preset (50 kΩ keeper). The clean-clone CI run with the final preset gave 2.28 ps (tt),
0.68 ps (ss) and 2.37 ps (ff), with 4,080 to 4,115 s of CPU for each closed run while eight
bench-corners ran side by side.

### Long steps stop the settling run

The first settling runs took a uniform maximum step. At 5 ps they ran, but at 10, 15, 20 and 50 ps
ngspice stopped with "Timestep too small" within a few cycles of the release, always where the PFD
reset or the lock window sampled, 50 to 160 ps after a reference edge. Neither gear integration,
a lower xmu, trtol 1 nor 100 Newton iterations a step helped, and a PWL source in place of the
fitted div16 failed at the same instant, so the fitted oscillator was not the cause. A uniform 5 ps
step would have cost about 200,000 steps a microsecond. The reference now carries the flat points
that keep the steps short around every edge (see Settling run), and 50 ps steps are taken only
between them.

The first settling runs through signoff on the current netlists stopped the same way in their
alignment runs, at ss 0.10 ns and at ff 0.06 ns after the start, and at tt at 18.04 ns. The start
had no points, and the alignment's reference probes sat 2 ns after time zero on the 4 ns grid, so
the fitted divider's edges could fall between windows. The first nanosecond now carries points,
and the alignment run takes its probes where div16 is expected. The next run at ff stopped at
2.02 ns, where div16 first fell, because the probes began with its second rising edge. They now
begin with the first.

With the bias and pump mirrors rebuilt from eight instances and 1 kOhm source resistors, the settling
run at ff stopped once more, at 224 ns, 75 ps after a reference edge. A 20 ps largest step and gear
integration stopped there or earlier too, and a 5 ps step was slow enough to cost about 45 minutes
a corner, so those cells were taken out again (doc/notes/charge_pump.md). The settling run keeps its
50 ps steps between the windows. If ngspice still stops on a short step, the bench repeats the run
with gear at 50 ps, then trap at 20 ps, then trap at 5 ps, and reports the number of repeats as
settling_retry (simulation cost, below).

On the present cells, once the ring decks timed each point over 2 ns (doc/notes/ring.md), the
calibrated start at ff moved by a fraction of a millivolt and the settling run stopped at 224.242 ns
again (`signoff sim` of the loop bench at ff). The repeat at 5 ps ran through (lock_phase_ps 3.12)
but took 1,227 s of CPU. The first 230 ns of that deck, run again by hand, stopped at the same
instant as it was, and with 100 Newton iterations a step (itl4), but ran through with
`.options rshunt=1e12`, 1 TOhm from every node to ground, which passes at most 0.7 pA a node against
the 20 uA pump. The whole 1 us decks of the three corners with that option gave lock_phase_ps 0.422,
1.920 and 3.062 ps (tt, ss, ff), against 0.421 and 1.921 ps without it at tt and ss and 3.124 ps
from the 5 ps repeat at ff, in 642, 660 and 639 s of CPU. The settling run and its alignment now
carry the option; the repeat at 5 ps stays as the fallback.

The option did not cure it. In the clean-clone CI run of commit 57601f5 the settling alignment at
ff, which now carries the option too, placed the reference a little differently, and the settling
run stopped one reference cycle later, at 228.241 ns, again 75 ps after a reference edge. The repeat
at 5 ps ran through. The stop follows the exact timing of one cycle, not a node without a DC path.

In the clean-clone CI run of commit 213b47e the settling run stopped at ss, and the repeat at 5 ps
took the loop bench there to 3,477 s of CPU and 3,433 s of wall, the longest bench of the sign-off.
On the ss deck of the next CI run (commit f3bc08d) with KLU in place of the sparse solver, ngspice
stopped at 928.516 ns with "trouble with node force_up". That is one of the PFD's logic inputs,
held at 0 V through the 200 Ω source resistor, so its time constant is well under a picosecond. We
took it that a trap step of 20 to 50 ps leaves such a node ringing from step to step instead of
settling, until a later step finds no solution at any size, and that gear would damp it. The same
deck ran through with gear at a 50 ps largest step and with trap at 20 ps. Gear is no cure, though.
With gear on every settling run and its alignment, the ff run of the loop bench stopped at
52.3113 ns, 5 ps after a mark inside a rising edge's window, at a 50 ps and again at a 20 ps
largest step ("cause unrecorded"), while trap runs through that deck. Each stop met so far belongs
to one method and one step, so the repeats change the method first and shorten the step after
(see Simulation cost). The ss stop came 32 ps after the end of a rising edge's window, so the windows
now reach 400 ps after the edge, and the first settling run of each corner runs through on trap.

### The model's aligned divider edge missed its time

model_error_pct was the model's miss of the aligned divider edge, not a difference of step
responses. The model run started its phase so that the ring, running at its start frequency from
t = 0, would put a divider edge on the transistors' first divider edge. But vctrl starts a fraction of
a millivolt above C1 and settles towards it, so the ring ran slower than that frequency, and the edge
landed 16.0 ps late at ff and 7.7 ps late at tt (loop bench of 28a366f). Each cycle after the step then
carried that error until the loop took it out, and the row read the first cycle's difference, 16.0%
and 7.8%. The clock buffer before the divider moved the first edge about 2.5 ns later at ff, so the
miss grew to 19.9 ps and the row to 19.98% against at most 20 (clean-clone CI run of 38fe7bc).

The model now runs twice. The second run moves its start phase by the first run's miss, which is
exact because the pump is off before the release, and a miss left over 1 ps fails the run. With it
the row reads 1.60, 1.03 and 2.44% at tt, ss and ff (`signoff sim signoff/pll.toml loop` at each
corner on the tree of de918a3, schematic and model), and the model run costs a few
seconds more.
