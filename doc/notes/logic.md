# Control logic

pll_ctrl (rtl/) brings the loop up from reset, picks the band, trims the pump on the loop gain and
reports lock. Almost all of it runs on the 250 MHz reference. Only the frequency counter and the
reference watchdog run on div4, the divider's divide-by-4 output (1 GHz in lock). One module sits in
each file: ctrl_sequencer, band_search, pump_trim, freq_counter, lock_detector, ref_watchdog,
ctrl_registers, reset_sync, sync_bit, toggle_sync and group_counter, under the top pll_ctrl.

## Ports

| Port | Width | Direction | Function |
|---|---|---|---|
| clk_ref | 1 | in | 250 MHz reference from ref_rx |
| rst_n | 1 | in | asynchronous reset, active low |
| div4 | 1 | in | divider's div4 output |
| phase_ok | 1 | in | lock window output, taken through two flops |
| bus_en, bus_we | 1 | in | register access in this cycle, and write rather than read |
| bus_addr | 3 | in | register address |
| bus_wdata | 16 | in | write data |
| bus_rdata | 16 | out | read data, registered, held until the next read |
| band | 5 | out | capacitor bank code (a higher code is a slower ring) |
| icp | 6 | out | pump code, 14 in the probe preset and the loop-gain step |
| rstep | 3 | out | filter resistor step, R = 2.2 kΩ × 14 / (14 − rstep), 0 from reset through the loop-gain step |
| bias_en | 1 | out | bias on, from the first step after reset |
| pump_en | 1 | out | PFD and pump on, from acquisition |
| force_up, force_dn | 1 | out | pump forced up or down with the filter floating, never both |
| hold_low, hold_mid, hold_high | 1 | out | preset of vctrl and C1 to mid - 0.05 V, vdd/2, mid + 0.05 V |
| locked | 1 | out | lock flag |
| loss | 1 | out | sticky loss of lock, only after a lock |
| cal_error | 1 | out | calibration failed or stopped, the loop stays parked at mid |
| busy | 1 | out | calibration or acquisition in progress |

Every output is a register on clk_ref except loss, which also follows the watchdog at once (see Lock
and loss). During the forced windows pump_en and every hold are low.

## Sequence

The steps below run from the first reference cycle after the reset synchronizer releases (two edges
after rst_n rises). Every step but acquisition has a fixed length, and the step cycles count from
the first bias cycle.

| Step | Cycles | Step cycles | Outputs | Action |
|---|---|---|---|---|
| Bias | 16 | 0 to 15 | bias_en, hold_mid | |
| Preset | 32 | 16 to 47 | hold_mid | |
| Band search | 5 × 24 | 48 to 167 | hold_mid | one trial a step, MSB first (4 settle, 16 count, 4 drain) |
| Neighbour | 24 | 168 to 191 | hold_mid | count the next code up |
| Gain low | 16 + 64 + 4 | 192 to 275 | hold_low | count over 64 cycles |
| Gain high | 16 + 64 + 4 | 276 to 359 | hold_high | count over 64 cycles |
| Probe preset | 16 | 360 to 375 | hold_mid, icp = 14 | both filter nodes to mid at the probe code |
| Loop gain | 32 + 320 + 4 | 376 to 731 | force_up or force_dn, icp = 14 | forced windows below, then the capture under hold_mid |
| Trim | 16 | 732 to 747 | hold_mid | code computed and loaded, nodes back to mid |
| Acquire | up to 384 | from 748 | pump_en | lock detector on from the first cycle |
| Track | | | pump_en | |

Acquisition ends on the lock detector, so the lock time is a measurement. The earliest lock is 34
cycles into acquisition (32 good cycles and the two flops of phase_ok). When locked has not risen
after 384 cycles, the sequencer parks, with hold_mid high, pump_en low and cal_error high, until a
restart or a reset. A failed calibration check at the end of the trim parks it the same way. Every
output is registered from the next state, so each step's outputs change together on its first edge.

In a counting step the counter is cleared until two cycles before its window opens. The window (the
gate) lasts 16 or 64 cycles after a settling time of 4 or 16 cycles, and the count is taken into the
reference domain three cycles after the gate falls. One count over 16 cycles is 1/64 of 4.0 GHz
(62.5 MHz), and 4.0 GHz gives 64 over 16 cycles and 256 over 64.

The band search tries one more bit each step, starting from 10000. A trial keeps its bit while the
count stays above 64, that is while the ring still runs faster than 4.0 GHz at mid. The code c that
is left is the slowest band still fast. The neighbour step then counts c + 1, saturating at 31, and
keeps whichever of the two counts lies nearer 64 (c on a tie). Note that when no bit was kept, code
0 has never been counted, so in that case the neighbour step counts code 0 and compares it with the
count of code 1 from the last trial.

### Loop-gain windows

In the loop-gain step the pump is forced at code 14 with both holds off, so the filter floats, and
the counter adds the div4 edges of the counted up windows and takes off those of the counted down
windows. On div4 it keeps two counters that only count up, one for each direction, and the
difference is taken as the count is handed to the reference domain. The windows are 64 cycles (W = 256 ns) after a half
window.

| Window | Loop-gain step cycles | Output | Count | Gate, direction |
|---|---|---|---|---|
| 0 | 0 to 31 | force_dn | none | 0, 0 |
| 1 | 32 to 95 | force_up | added | 1, 0 |
| 2 | 96 to 159 | force_dn | taken off | 1, 1 |
| 3 | 160 to 223 | force_up | none | 0, 1 |
| 4 | 224 to 287 | force_dn | taken off | 1, 1 |
| 5 | 288 to 351 | force_up | added | 1, 0 |
| capture | 352 to 355 | hold_mid | held | 0, 0 |

Every counted window starts on a change of direction, so each loses the same part of the R step, and
the half window first makes the ramp on the capacitors swing evenly about mid. Gate and direction
never change on the same edge, so the pair that the div4 domain synchronizes moves one bit at a
time. With the filter at R = 2.2 kΩ × rscale, C1 = 70 pF × cscale and C2 = 3 pF × cscale, the count
is

M = Kvco × I14 × R × (C1 / (C1 + C2))² × (W − 2τ),  τ = R C1 C2 / (C1 + C2),

where I14 is the mean of the up and down currents at code 14. That is Kvco × I14 × R × 223.8 ns at
tt (6.3 ns of τ), 218.6 ns at ss and 227.9 ns at ff. The counter's window trails the force by the
gate's synchronizer, about 2.5 div4 cycles, which recovers a little of the R step and adds about
1.3% at tt. The linear part of the ramp cancels in the sum for unequal up and down currents too. The
ring's curvature does not (see Design failures met).

### Pump code

The code holds Kvco × I × R at 4.338e8 Hz, which gives 6.4 MHz at tt with the schematic's 7.73
GHz/V. In counts at the probe code that is TRIM_PRODUCT = 14 × 4.338e8 Hz × 223.8 ns = 1359, and the
rounded code is the largest c with c × 2M ≤ 2 × 1359 + M. The ceiling keeps I × R at the chosen code
at or under 60 mV. With G = count_high − count_low over 64 cycles, I14 × R = 0.028597 V × M / G, so
the ceiling is c × M ≤ 29.37 × G, which pump_trim holds in whole numbers as 4 × c × M ≤ 117 × G
(59.7 mV). It
sits near code 23 at tt, 17 at ss and 30 at ff with the schematic's pump (1.15, 1.27 and 1.12 µA a
code).

The ceiling is the pump's headroom. Its five mirrors each sit over 1.2 kΩ × rscale, so the drop
that the up source must hold below vdd − 0.2 V follows I × R as well. Where Kvco is low the code
that holds the product lies above the ceiling, which happened at the hot crossing (ff, 0.665 V,
125 °C), where the part locked at 4.9 MHz with code 17 against the 21 to 23 that M alone asked for.
So the filter resistor has a trim of its own (doc/notes/filter.md). Three branches of 30.8, 15.4 and
7.7 kΩ sit beside an always-on 4.4 kΩ, binary in conductance, and step s switches off the branches of
its set bits, so R = 2.2 kΩ × 14 / (14 − s), from 1 to 2 times R0 in eight steps of 7.7% to 14%. The
whole calibration, the count of M included, runs at step 0. The trim then takes the smallest step
whose rounded code fits under the ceiling,

2 × 1359 × (14 − s) ≤ (2 × ceiling + 1) × 14 × M,

with step 7 where none does, and the code at that step, the largest c with c × 28 M ≤ 2 × 1359 ×
(14 − s) + 14 M, so that c × 14 / (14 − s) is the nearest whole code to 1359 / M. At step 0 this
is the rounding above, so a part whose code fits under its ceiling trims exactly as before. The
ceiling stays one on I × R0, because the branches change only the filter. The code loaded is the
lesser of that code and the ceiling, and at least 1. The ceiling is found bit by bit in the first
six cycles of the trim step, the step in the seventh, and the code at that step in the next six, and
both are loaded on the step's last edge. The loop-gain step's probe preset puts step 0 back, so a
restart counts M on the specified filter again.

The logic bench's loop model has 1 µA a code and the ring bench's tuning tables, whose gain at the
band picked is lower than 7.73 GHz/V, so its rounded codes lie above the ceiling at all three
corners. It therefore takes resistor steps 5, 4 and 6 at tt, ss and ff, and its codes differ from
the schematic's.

## Calibration check

The trim step fails the calibration when the gain is not positive (count_high ≤ count_low), when M
is not positive, or when the lock voltage projected from the two gain counts lies more than 0.12 V
from mid. Here the projected voltage is mid + 0.05 V × (512 − (count_low + count_high)) /
(count_high − count_low), and 256 is the count of 4.0 GHz over 64 cycles. The logic does not know
the supply, so the half-window is fixed at the low supply. At 0.665 V the window is 0.2 V to 0.465
V, and less 10 mV on each side that is 0.1225 V either side of mid. We round it down to 0.12 V,
which makes the test a whole-number compare, 5 × |512 − count_low − count_high| ≤ 12 × (count_high −
count_low).

The end codes 00000 and 11111 are legal bands. When the search ends at one of them, we decide
whether 4.0 GHz lies beyond it from the same two gain counts. The mid counts alone cannot decide it,
because a band reaches from about 23% below its frequency at mid to 13% to 16% above it, while one
band step is 2.5% to 5%. With the ff tables, for example, 4.0 GHz sits one whole band step below
code 31 at mid (4.10 GHz), yet band 31 locks it at 20 mV below mid. What the end code adds is that
nothing lies beyond it, so a projection outside the window there means the bank cannot reach 4.0 GHz
at all.

## Reference faults

A reference fault is either the watchdog's ref_lost or a failed period check. The watchdog counts
the div4 cycles in each level of its marker (two reference cycles, about 8 at 1 GHz) and compares
each level with the last clean one. A level that runs more than a quarter of that plus 2 long or
short is a fault. The two limits are registered from the last level, and since the level's count
rises by one a cycle, each is met by an equality compare into a flag. A long level is flagged
while it still runs, so a 40 ns gap (a level of about 48 against 8) reaches the sequencer two or
three reference edges after the reference returns, while the step that saw it is still in its drain
and has not committed its count. A level that has faulted, and the level after it, raise no second
fault, so one gap is one fault even when it also trips ref_lost. Nothing is compared before the
first whole level since reset, so a reference that starts late is no fault.

| Step when the fault arrives | Action |
|---|---|
| band trial, neighbour, gain low or gain high | the step starts again, and its count and code are not taken |
| probe preset or loop gain | the whole loop-gain measurement starts again from the probe preset |
| bias, preset or trim | counted only |
| acquire or track | the lock detector's count and locked are cleared |
| any, when it is the fourth | parked with cal_error and the sticky ref_fault status bit |

The fault count saturates at 7. A reset or a restart clears it, and so do 1024 consecutive cycles of
held lock, so faults in the first 4 µs of lock still count. A reference whose 40 ns gaps recur every
2 µs therefore ends in cal_error with ref_fault set.

Every step length is a multiple of four, so each step starts on the same phase of the marker and a
band change falls in the middle of a marker level. That halves the jump in the level counts that the
band search causes, and an 8-code step at ff would otherwise come near the period check's
tolerance. A step entered out of turn, after a fault or a restart, waits at its first cycle (up to
three cycles) until that phase comes round.

A 2 µs gap in the forced windows leaves the pump forced until vctrl reaches a rail. The ring's
return to mid in the repeated probe preset then changes the level counts quickly enough to read as a
second fault, so such a gap uses two of the four.

## Lock and loss

phase_ok passes two flops into the reference domain before the lock detector, because the lock
window's output can change at the reference edge. The lock detector counts consecutive cycles of it,
up to 31, and the 32nd raises locked. Once locked, phase_ok low in 4 of the last 8 cycles drops
locked, sets the sticky loss bit and starts the count again, so locked returns only after 32 new
good cycles. A restart drops locked without setting loss, because it is not a loss of lock.

A stopped reference would freeze all of this with locked high, so the watchdog on div4 raises
ref_lost when its marker has not moved for 64 div4 cycles (64 ns in lock). It clears locked and the
detector's count asynchronously through a reset synchronizer that releases two reference edges after
the reference returns, and the loss output follows ref_lost at once. The sticky bit takes over on
the first reference edge, while that synchronizer is still releasing. The marker's levels last 8 ns,
which is 28 div4 cycles for the fastest ring in the tables (13.9 GHz, code 0 at ff at the top of the
window), so the watchdog never trips while the reference runs.

loss records only a loss after lock. Both the sticky bit and the direct path from ref_lost are
enabled once locked has risen since the last reset or restart, so a reference that is absent or late
at start-up leaves loss clear.

## Registers

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | CONTROL | 0 restart (write 1, reads 0), 1 manual | read, write |
| 1 | MANUAL | 4:0 band, 7:5 resistor step, 13:8 pump code | read, write |
| 2 | STATUS | 0 locked, 1 loss (write 1 to clear), 2 cal_error, 3 busy, 4 ref_fault, 11:8 sequencer step | read |
| 3 | TRIM | 4:0 band, 7:5 resistor step, 13:8 pump code, as driven | read |
| 4 | GAIN_LOW | 11:0 count at mid − 0.05 V over 64 cycles | read |
| 5 | GAIN_HIGH | 11:0 count at mid + 0.05 V over 64 cycles | read |
| 6 | LOOP_GAIN | 15:0 M, signed, sign-extended from 12 bits | read |
| 7 | FAULTS | 2:0 fault count, 13:8 code ceiling | read |

Writes to read-only registers are ignored. The sequencer step reads 0 idle, 1 bias, 2 preset, 3 band
search, 4 neighbour, 5 gain low, 6 gain high, 7 probe preset, 8 loop gain, 9 trim, 10 acquire, 11
track and 12 parked. The register block is held by the reset synchronizer, so the bus answers from
the third reference edge after rst_n rises. A restart returns the sequencer to the bias step from
any step. With manual set, the sequencer goes from the preset straight to acquisition with the
manual band, resistor step and pump code, so it skips the search, the trim and the calibration check. Manual mode
is typically entered with one write of 3 to control.

## Clock crossings

Four signals cross into div4 and three come back, and each is a synchronizer or a handover of a
still value. The counter's gate and direction are registers of the reference domain, each
synchronized by two flops, and only one of them changes on any edge. The counter's clear is an
asynchronous clear that releases only while the gate is low, so the counter sits still at the
release. The watchdog's marker is synchronized by two flops. The count bus (the gain counts and M
alike, two counters and their difference) is sampled by the reference domain without a synchronizer,
because by then it has been still for more than three div4 cycles at the slowest div4 that
calibration meets (about 0.54 GHz, code 16 at ss). Below about 0.25 GHz the capture could catch a
moving count. The flow bounds the count bus with a datapath-only maximum delay rather than cutting
it. The watchdog's fault toggle flips once a fault and at most once in two marker levels, and it
enters a two-flop synchronizer with an edge flop, so no fault is lost or doubled whatever the clock
ratio. ref_lost comes back as an asynchronous clear and through the loss output. phase_ok comes from
the lock window and enters two flops.

## Testbench

The logic bench (benches/logic.py) compiles rtl/ with a testbench in Icarus and runs one case a
simulation. The behavioural loop (benches/logic/pll_analog_model.sv) takes the ring's frequency from
the ring bench's tuning tables, a quadratic through the points at 0.2 V, mid and vdd − 0.2 V, and
straight beyond them. A hold pulls vctrl and C1 to its level with a 5 ns time constant. The PFD is
tri-state, its pump current flows into R = 2.2 kΩ × rscale in series with C1 = 70 pF × cscale, and
C2 = 3 pF × cscale, with N = 16. force_up and force_dn drive the pump at the code's current with the
filter floating. The up and down currents are 1 µA a code times a factor of each case (1 unless
given). phase_ok goes low when a PFD pulse outlasts 37 ps. The model steps at 20 ps and places every
divider edge inside its step by interpolating the ring phase.

The tables (tests/cases/logic/tuning_*.csv) are the ring bench's from a sign-off run, copied by
benches/logic/tables.py. Each case checks the step sequence cycle by cycle up to acquisition (or to
the first reference gap), that the forces are never both high nor high with pump_en or a hold, a
reset value on every output, that locked rises only after 32 good cycles and stays high for 100
more, and the lock time, at most 5 µs with the reference running. It checks the band against the
table's nearest band at mid (one count of slack), both gain counts within 2 of 64 times the table's
frequency, and the pump code three ways. The code must be the trim arithmetic of the M and G read
back, the ceiling register must match, and M must lie within the error budget of the model's own M,
from Kvco at mid, the mean probe current, R, C1 and C2 as in the formula above, with the counter's
lag of 2.5 div4 cycles.

| Error in M | Budget |
|---|---|
| quantisation, one div4 edge at each end of the counted windows | 2 counts |
| the counter's lag, ±0.5 div4 cycle, and τ at 20 ps steps | 0.5% |
| curvature of the ring over the swing, which cancels for equal currents | 3.5% |

The code must then lie between the codes of M at the ends of its budget, with G within ±4.

| Case | Setting | Result |
|---|---|---|
| lock_tt, lock_ss, lock_ff | each corner's tables | lock in 3.88, 3.51, 3.34 µs, bands 14, 2, 31, codes 26, 22, 29 at resistor steps 5, 4 and 6 (the rounded codes at step 0 lie above the ceiling), M 33, 45, 27 |
| band_00000 | tables scaled so that code 0 runs at 4.0 GHz at mid | band 0, lock in 3.60 µs |
| band_11111 | code 31 at 4.0 GHz at mid | band 31, lock in 3.62 µs |
| beyond_00000 | top of band 0's range one band step below 4.0 GHz | cal_error |
| beyond_11111 | bottom of band 31's range one band step above 4.0 GHz | cal_error |
| trim_ceiling | every band's tuning cut to 0.9 of tt's | the rounded code at step 0 above the ceiling, step 6 brings code 26 under it (M 30) |
| trim_ceiling_last_step | every band's tuning cut to 0.6 of tt's | the rounded code lies above the ceiling even at step 7, so step 7 with code 26, the ceiling (M 21) |
| trim_rounded | every band's tuning doubled | code 20 at step 0, the rounded code, under the ceiling (M 67) |
| pump_up_weak | up current 0.8 and down current 1.2 times the code's | M 37, code 24 at step 5, lock in 3.91 µs |
| pump_down_weak | up current 1.2 and down current 0.8 times the code's | M 31, code 28 at step 5, lock in 3.81 µs, inside the bench's budget |
| flat_gain | every band's tuning cut to 5%, 4.0 GHz between codes 14 and 15 | cal_error |
| reversed_gain | frequency falling with vctrl | cal_error (M −38) |
| search_ends_at_31 | code 31 3% fast at mid, so every trial keeps its bit | band 31 through the neighbour step |
| divider_leading | ring 1.5% fast, first divider edge 1.5 ns ahead | lock in 3.38 µs |
| divider_lagging | ring 1.5% slow, first divider edge 40 ps behind | lock in 3.54 µs |
| reference_stopped | reference stopped for 2 µs in lock | locked and the count cleared with no edge, relock |
| loss_rule | phase_ok forced low in 3, then 4 of 8 cycles | stays locked, then drops and sets loss |
| reset_in_search | rst_n low at cycle 100 of calibration | restarts from the bias step, lock in 3.50 µs |
| register_restart | restart written in lock | restarts, lock in 3.41 µs, loss stays clear |
| manual_mode | band, resistor step and pump code written, search skipped | lock in 1.04 µs |
| gap_40ns, gap_100ns and gap_2000ns in search, gain_low, gain_high and loop_gain | reference stopped low from step cycle 82, 240, 324 or 500 | lock on the right band and code, 1 fault (2 for 2 µs in the forced windows) |
| gap_every_2us | 40 ns gaps every 2 µs from reset release | cal_error with ref_fault, 4 faults |
| late_reference | reference starts 300 ns after reset release, ring running | lock in 3.92 µs, loss clear, no fault |
| no_phase_ok | phase_ok never high | cal_error at the acquisition time-out |

The gap cases lock in 3.89 to 4.52 µs after 40 and 100 ns gaps and 5.90 to 6.44 µs after 2 µs gaps,
counted from reset release. Every case passes, and the bench reports failures = 0 and listed_misses
= 0 of 37 cases. The figures are from `signoff sim signoff/pll.toml logic --out build/logic1`, the
behavioural loop model with the RTL of the resistor trim. Before the trim, gap_100ns_search was a
listed miss. Its band and code were right and locked rose, but the edge error reached 27 ps in the
100 cycles after lock against the bench's 25 ps, because locked may rise anywhere inside the 37 ps
window. With the model's 1 µA a code the code sat at the ceiling, about a fifth under the aim. Now
the resistor step brings the loop gain to the aim, the loop settles faster, and the same case keeps
its error under 25 ps, so it is no longer listed. The mechanism for listed misses stays in
benches/logic.py (LISTED_MISSES, empty now). A separate testbench (benches/logic/tb_reset.sv) holds every
input at a known value with rst_n low and counts unknown output bits, first with both clocks still
and then running. It finds none.

A divider edge can lag the first reference edge after the release by less than one divider period
minus one reference period, because the PFD only sees edges after pump_en rises and reads whichever
comes first as the leader. So the slow start lags by 40 ps, not by nanoseconds.

## Design failures met

### The loop-gain count follows the ring's slope where the windows sit

With up and down currents unequal, the capacitors' ramp moves by (Iu − Id) × W / (C1 + C2) with each
pair of windows, so the counted windows sit on average at 3 (Iu − Id) / (2 I) × I W / (C1 + C2) from
mid, about 34 mV for factors of 1.2 and 0.8 at code 16, the probe code of the first cut. The linear part cancels in the sum as
designed, but the ring's slope there is not its slope at mid. A Python integration of the model's
filter and band 14 of the tt tables gives M = 38.4 for equal currents, 44.2 for up 0.8 and down 1.2,
and 31.6 for up 1.2 and down 0.8, against 38.4 for all three with a straight ring. The RTL reads 42
and 31. Any sequence of windows from a preset walks the same way, because every window's mean is (Iu
− Id) times the time since the preset, so the window order cannot fix it. The error stays in the
trim's budget below. For a seed whose ratio is one sigma (10%) off, it is about a quarter of this,
4% to 5%. With the probe at code 14 the swing and the drift are an eighth smaller, and the case
reads M 31 against 34 for equal currents, inside the bench's budget.

### The forced windows swung past 110 mV at the crossings

With the probe at code 16, the peak excursion of vctrl from mid in the forced windows (3.8 to 3.9 mV
per µA) reached about 120 mV at the hot crossing and at passive_low, where the bias holds I × R and
the unit current follows absolute temperature, against the 110 mV the windows are sized for. The
probe moved to code 14, with TRIM_PRODUCT 1359 and the ceiling 4 c M ≤ 117 G, and the model bench
reads 105.8 and 105.2 mV there (61.5, 71.4 and 60.2 mV at tt, ss and ff).

### The new div4 logic missed timing

The first flow run of the new logic (`signoff sim signoff/pll.toml flow --out build/logic_flow`)
ended with a setup slack of -0.221 ns at slow. The period check added the quarter of the last level
and compared it with the running count in one div4 cycle, 688 ps of data path against 500 ps. An
OpenSTA report on the same routed netlist showed the up/down counter 37 ps short as well, since the
plain 12-bit increment had met the 500 ps with only 17.6 ps to spare. Splitting it into two counters
that only count up was not enough (55 ps short after clock tree synthesis), because synthesis built
each carry as one chain of OR gates through the enable and all twelve bits. Each counter now steps
in groups of four bits (group_counter), and a group steps when registered flags say that every
group below it reads all ones. The watchdog's limits are registered a cycle after each level ends,
and past_long and past_short are set by equality compares, so the check in the div4 cycle reads only
registers. The routed block now meets setup at slow with 0.054 ns to spare (the same command, RTL
of commit 00eee94), on the path from the watchdog's level count to its fault toggle.

### A band change can read as a reference gap

The period check compares marker levels, and the first trial's step of 8 codes changes the ring's
frequency by up to 40%. Worked from the tuning tables, a band change on a marker edge makes the next
level differ from the last by up to 1.23 times the check's tolerance (ff tables), which would repeat
a trial and spend a fault. Every step length is now a multiple of four so that band changes fall
mid-level, and a step entered after a fault or a restart waits for the same phase. No case of the
bench has raised a fault without a gap since.

### The neighbour of code 0 was never counted

When the search keeps no bit, it ends at code 0 without ever counting it, so the neighbour step had
no count for c to compare with. The neighbour step now counts code 0 in that case, and code 1 keeps
the count of the last trial. The band_00000 case covers it.

### Loss bit with both an asynchronous set and reset

The first loss bit was one flop set asynchronously by ref_lost and reset by rst_n. Yosys's
SystemVerilog reader refuses two asynchronous loads on one flop. The loss output is now the sticky
bit ORed with ref_lost, and the sticky bit is set synchronously from the watchdog's clear.

### Spurious loss after reset

That synchronous set was first taken from the lock detector's reset synchronizer, which was fed by
rst_n and ref_lost together. At power-up it releases on the same edge as the main reset synchronizer
only if neither goes metastable, and one cycle apart would set loss. The watchdog's clear now has
its own synchronizer fed by ref_lost alone, which rst_n already holds low.

### Count held at zero in lock

The first lock detector cleared its count when locked rose, so the count was zero in lock and the
watchdog's asynchronous clear of it could not be seen. The count now stops at 31 while phase_ok
stays high, and the reference_stopped case checks that it falls from 31 to 0 with no reference edge.

### Bench faults

The testbench first held rst_n low from time zero, and since the flops reset on an edge of rst_n,
nothing reset until a clock edge. The testbenches now drive rst_n high and then low. Icarus also
returns 1 from $isunknown of a concatenation, so the checks reduce the vector first. In manual mode
the testbench first wrote its registers right after rst_n rose, while the register block was still
held in reset, and the writes were lost. It now waits four cycles.

## Error budget of the loop-gain trim

The budget below was computed with the probe at code 16, before it moved to code 14. At code 14 the
swing, and with it the curvature terms, are an eighth smaller, and the quantisation of M is a seventh
larger.

The trim holds Kvco × I × R at 4.338e8 Hz through M, as set out under Loop-gain windows and Pump code.
`pllsim/trim.py` repeats it for the benches: it solves the filter exactly in each forced window,
runs the ring's phase on through every window from both filter nodes at mid, and counts whole div4
edges inside each forced window. It leaves out the synchronizers' lag, because the counter counts an
edge when the gate was high two div4 edges before, which changes which edges are counted but not how
many. `tests/test_trim.py` holds its unquantised count to the window formula within 0.05 of a count
for a straight ring.

What the trim reads and what the loop runs on differ in the following terms. The seed ratios are the
worst up/down ratios over 20 seeds at code 21 in the cp bench (8.9%, 12.3% and 15.6% at ss, tt and ff).

| Term | Size | Where it comes from |
|---|---|---|
| Weaker pump side | loop current 4.5%, 6.2% and 7.8% under the mean for the worst seed at ss, tt and ff | M counts the mean of up and down, and the loop in lock follows the weaker side |
| Ring curvature with unequal currents | M 7.3%, 11.1% and 17.3% low with up the stronger, and 5.6%, 6.6% and 7.2% high with down the stronger, for the same seeds | the windows drift from mid with (Iu − Id), onto the flatter parts of the curve |
| Window time | M -2.3% to +1.8% | τ runs from 4.05 to 9.11 ns for R × C from 0.64 to 1.44, and only the 2τ of tt is folded into 1554 |
| Quantisation of M | ±2 counts of 56 to 100, ±2% to ±3.6% | six window edges, each in whole div4 edges |
| Rounding of the code | ±0.5 of codes 17 to 28, ±1.8% to ±2.9% | |
| Kvco at the lock voltage against the slope that M sees | +1.1% at tt, +13.2% at ss, +16.4% at ff | M averages the ring's slope over the swing of 70 to 80 mV about mid, where the curve flattens away from its peak |
| Ceiling | holds I R at 60 mV | binds at passive_low, where code 18 stands for the 21 of M alone |

A seed whose down side is the stronger therefore loses on both counts at once: its code comes out
6.6% low and its loop runs on the weaker up side, 6.2% under the mean at tt. With the up side
stronger the two terms partly cancel. The spread of the pump's mean current over the seeds (22.6 to
29.6 µA at code 21 at tt) does not enter, because each part's trim counts its own current. R cancels
in the product as well. C moves the filter's zero and pole, which keeps the phase margin between 59
and 65 degrees over 0.8 to 1.2.

Together these give a bandwidth of 5.6 to 7.8 MHz at tt, 6.4 to 8.6 MHz at ss and 6.1 to 8.8 MHz at
ff, with the phase margin at 59.2 degrees or more. We computed the range on the band that each corner
picked in the model bench (14, 2 and 31), as fitted there, with the pump fit's current at code 16
(18.35, 20.46 and 17.93 µA) scaled by the corner's rscale over the case's, since the bias holds
I × R. For every rscale and cscale of 0.8, 1 and 1.2, equal currents and the worst seed's ratio either
way, and 16 start phases of the ring, `pllsim.trim.loop_gain_count` gave M and `pllsim.trim.trim_code`
the code, with the gain counts of the same curve at the preset's taps. `model.linear_loop.LinearLoop`
then took the curve's gain at the model bench's lock voltage and the weaker side's current at that
code. The lowest bandwidth comes with down the stronger and cscale 1.2, the highest with up the
stronger and R and C at 0.8. The model bench gave 5.88 to 7.21 MHz at tt, 6.46 to 7.99 MHz at ss and
6.65 to 8.40 MHz at ff over its 20 seeds (schematic pump, `signoff sim signoff/pll.toml model
--corner tt`, and likewise at ss and ff), all inside the 4 to 10 MHz of the specification. At
passive_low it gave 5.20 to 6.25 MHz, below the range above, because the search picked band 9 there
(6.26 GHz/V at lock) and the ceiling held the code at 18.

### With the resistor trim

The resistor trim removes the ceiling term from the budget wherever one of its eight steps brings
the code under the ceiling. The step's own error is that of the branch network, at most 0.38% of R
over every step, level, corner and crossing (doc/notes/filter.md), and its quantisation adds nothing,
since the code is rounded at the chosen step. Every other term above stands. The table gives the
model bench's nominal part on the RTL of the resistor trim, one `signoff sim signoff/pll.toml model`
a column (`--out build/m_tt` and so on, commit 31cd6bc with the loop and model benches' step plumbing
of the next commit).

| | tt | ss | ff | cold | hot | passive_low |
|---|---|---|---|---|---|---|
| band, code, resistor step | 14, 22, 0 | 2, 17, 0 | 31, 28, 0 | 3, 19, 0 | 22, 16, 4 | 9, 17, 2 |
| M, ceiling | 61, 23 | 76, 18 | 50, 30 | 70, 28 | 63, 16 | 69, 17 |
| Kvco at lock (GHz/V) | 7.73 | 8.34 | 9.05 | 12.01 | 5.38 | 6.27 |
| Bandwidth (MHz), phase margin (degrees) | 6.31, 63.7 | 7.12, 63.3 | 7.56, 61.2 | 6.63, 63.8 | 6.03, 62.9 | 6.35, 61.7 |
| Before the resistor trim | same | same | same | same | 4.90, 56.6 (code 17) | 5.62 (code 17) |
| Over 20 seeds (MHz), least phase margin | 5.56 to 6.97, 63.4 | 6.94 to 8.26, 62.1 | 6.64 to 8.74, 60.3 | 5.71 to 7.44, 63.0 | 5.09 to 7.00, 61.4 | 5.84 to 7.27, 61.0 |
| Kvco may fall to | 0.47 | 0.48 | 0.45 | 0.34 | 0.65 | 0.56 |
| The same at N = 18 | 0.53 | 0.54 | 0.50 | 0.38 | 0.74 | 0.63 |

At the three corners and the cold crossing the code fits under the ceiling at step 0, so those parts
trim exactly as before. At the hot crossing the part now takes step 4 (R × 1.4) with code 16, and
its bandwidth rises from 4.90 to 6.03 MHz with 62.9 degrees, because the larger R also moves the
filter's zero down towards the loop's crossover. Its 20 seeds take steps 3 and 4.

The last two rows say how far Kvco may fall, as a share of today's at each place, before the aim is
lost. The aim holds while the code at step 7 (R × 2) fits under the ceiling, 1359 / (2 M) ≤ ceiling
+ 1/2. The ceiling is I14 × R0 in whole codes, so it does not move with Kvco, and M does, so Kvco may
fall to 1359 / ((2 × ceiling + 1) × M) of today's. An aim that holds 18/16 of the loop gain at N = 18
takes 16/18 of that room. The hot crossing has the least. There the trim holds the aim at N = 18
down to 0.74 of today's Kvco, so a current-set ring (about 0.57 to 0.6 of today's Kvco, the plan's
section on supply rejection) would leave the hot crossing about a fifth under the aim at N = 18 unless
the trim's range grows once more (a fourth resistor bit, or a pump with more headroom). The passive_high
crossing was run in the yield run only (doc/notes/yield.md).
