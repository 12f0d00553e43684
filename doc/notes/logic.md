# Control logic

pll_ctrl (rtl/) brings the loop up from reset, picks the band, trims the pump to the oscillator gain
and reports lock. Almost all of it runs on the 250 MHz reference. Only the frequency counter and the
reference watchdog run on div4, the divider's divide-by-4 output (1 GHz in lock). One module sits in
each file: ctrl_sequencer, band_search, pump_trim, freq_counter, lock_detector, ref_watchdog,
ctrl_registers and reset_sync, under the top pll_ctrl.

## Ports

| Port | Width | Direction | Function |
|---|---|---|---|
| clk_ref | 1 | in | 250 MHz reference from ref_rx |
| rst_n | 1 | in | asynchronous reset, active low |
| div4 | 1 | in | divider's div4 output |
| phase_ok | 1 | in | lock window output, settled before each reference rising edge |
| bus_en, bus_we | 1 | in | register access in this cycle, and write rather than read |
| bus_addr | 3 | in | register address |
| bus_wdata | 16 | in | write data |
| bus_rdata | 16 | out | read data, registered, held until the next read |
| band | 5 | out | capacitor bank code (a higher code is a slower ring) |
| icp | 6 | out | pump code, 1 µA a step |
| bias_en | 1 | out | bias on, from the first step after reset |
| pump_en | 1 | out | PFD and pump on, from acquisition |
| hold_low, hold_mid, hold_high | 1 | out | preset of vctrl and C1 to mid - 0.05 V, vdd/2, mid + 0.05 V |
| locked | 1 | out | lock flag |
| loss | 1 | out | sticky loss of lock |
| cal_error | 1 | out | calibration failed, the loop stays parked at mid |
| busy | 1 | out | calibration or acquisition in progress |

## Sequence

Each step has a fixed length in reference cycles, so a calibration from reset always takes the same
time. The counts below are from the first reference cycle after the reset synchronizer releases
(two edges after rst_n rises).

| Step | Cycles | Outputs | Action |
|---|---|---|---|
| Bias | 16 | bias_en, hold_mid | |
| Preset settle | 32 | hold_mid | |
| Band search | 5 × 24 | hold_mid | one trial a step, MSB first |
| Neighbour | 24 | hold_mid | count the next code up |
| Gain low | 16 + 132 | hold_low | count over 128 cycles |
| Gain high | 16 + 132 | hold_high | count over 128 cycles |
| Trim | 16 + 8 | hold_mid | pump code and the calibration check |
| Acquire | 230 | pump_en | both holds released |
| Track | | pump_en | lock detector enabled |

Locked can rise at the earliest 774 cycles (3.10 µs) after the bias step begins. A failed check at
the end of the trim sends the sequencer to a parked state instead of acquisition, with hold_mid
high, pump_en low and cal_error high, until a restart or a reset. Every output is registered from
the next state, so each step's outputs change together on its first edge.

In a counting step the counter is cleared until two cycles before its window opens. The window
(the gate) lasts 16 or 128 cycles after a settling time of 4 or 16 cycles, and the count is taken
into the reference domain three cycles after the gate falls. One count over 16 cycles is 1/64 of
4.0 GHz (62.5 MHz), and one count over 128 cycles is 7.8 MHz.

The band search tries one more bit each step, starting from 10000. A trial keeps its bit while the
count stays above 64, that is while the ring still runs faster than 4.0 GHz at mid. The code c that
is left is the slowest band still fast. The neighbour step then counts c + 1, saturating at 31, and
keeps whichever of the two counts lies nearer 64 (c on a tie). Note that when no bit was kept, code 0
has never been counted, so in that case the neighbour step counts code 0 and compares it with the
count of code 1 from the last trial.

The trim computes icp = round(2048 / (count_high - count_low)), clipped to 1 to 26, bit by bit in six
cycles. Code 26 is the highest whose up and down currents still match within 5% over the control
window at ss (doc/notes/charge_pump.md), and the bit search keeps a trial bit only while the trial code
stays at or below it, so it ends on the lesser of the rounded code and 26 (logic bench case
trim_ceiling, a gain of 0.7 times tt's that rounds to code 30). At 4 GHz/V the two counts differ by 51.2, which gives code 40, so code times gain stays at
40 µA times 4 GHz/V, the product the filter (2.2 kΩ, 70 pF, 3 pF) is designed for.

## Calibration check

The trim step fails the calibration when the gain is not positive (count_high <= count_low), or when
the lock voltage projected from the two gain counts lies more than 0.12 V from mid. Here the projected
voltage is mid + 0.1 V × (512 - (count_low + count_high) / 2) / (count_high - count_low), and 512 is
the count of 4.0 GHz over 128 cycles. The logic does not know the supply, so the half-window is fixed
at the low supply. At 0.665 V the window is 0.2 V to 0.465 V, and less 10 mV on each side that is
0.1225 V either side of mid. We round it down to 0.12 V, which makes the test a whole-number compare,
5 × |1024 - count_low - count_high| <= 12 × (count_high - count_low).

The end codes 00000 and 11111 are legal bands. When the search ends at one of them, we decide whether
4.0 GHz lies beyond it from the same two gain counts. The mid counts alone cannot decide it, because
a band reaches from about 23% below its frequency at mid to 13% to 16% above it, while one band
step is 2.5% to 5%. With the ff tables, for example, 4.0 GHz sits one whole band step below code 31
at mid (4.10 GHz), yet band 31 locks it at 20 mV below mid. What the end code adds is that nothing
lies beyond it, so a projection outside the window there means the bank cannot reach 4.0 GHz at all.

## Lock and loss

The lock detector counts consecutive cycles of phase_ok, up to 31, and the 32nd raises locked. Once
locked, phase_ok low in 4 of the last 8 cycles drops locked, sets the sticky loss bit and starts the
count again, so locked returns only after 32 new good cycles. A restart drops locked without setting
loss, because it is not a loss of lock.

A stopped reference would freeze all of this with locked high, so a watchdog on div4 watches a marker
that toggles every second reference cycle. When the marker has not moved for 64 div4 cycles (64 ns in
lock), ref_lost rises. It clears locked and the detector's count asynchronously through a reset
synchronizer that releases two reference edges after the reference returns, and the loss output
follows ref_lost at once. The sticky bit takes over on the first reference edge, while that
synchronizer is still releasing. The marker's levels last 8 ns, which is 28 div4 cycles for the fastest
ring in the tables (13.9 GHz, code 0 at ff at the top of the window), so the watchdog never trips while
the reference runs.

## Registers

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | control | 0 restart (write 1, reads 0), 1 manual | read, write |
| 1 | manual | 4:0 band, 13:8 pump code | read, write |
| 2 | status | 0 locked, 1 loss (write 1 to clear), 2 cal_error, 3 busy, 11:8 sequencer step | read |
| 3 | trim | 4:0 band, 13:8 pump code, as driven | read |
| 4 | gain_low | 11:0 count at mid - 0.05 V | read |
| 5 | gain_high | 11:0 count at mid + 0.05 V | read |

Addresses 6 and 7 read zero, and writes to read-only registers are ignored. The register block is
held by the reset synchronizer, so the bus answers from the third reference edge after rst_n rises.
A restart returns the sequencer to the bias step from any step. With manual set, the sequencer goes
from the preset straight to acquisition with the manual band and pump code, so it skips the search,
the trim and the calibration check. Manual mode is typically entered with one write of 3 to control.

## Clock crossings

Two signals cross into div4 and two come back. The counter's clear and gate are registers of the
reference domain. The gate is synchronized by two flops, and the clear is an asynchronous clear that
releases only while the gate is low, so the counter sits still at the release. The count is sampled
by the reference domain without a synchronizer, because by then it has been still for more than three
div4 cycles at the slowest div4 that calibration meets (about 0.54 GHz, code 16 at ss). Below about
0.25 GHz the capture could catch a moving count. The flow should treat the
count as a false path. ref_lost comes back as an asynchronous clear and through the loss output.

## Testbench

The logic bench (benches/logic.py) compiles rtl/ with a testbench in Icarus and runs one case a
simulation. The behavioural loop (benches/logic/pll_analog_model.sv) takes the ring's frequency from
the ring bench's tuning tables, a quadratic through the points at 0.2 V, mid and vdd - 0.2 V, and
straight beyond them. A hold pulls vctrl and C1 to its level with a 5 ns time constant. The PFD is
tri-state, its pump current flows into R = 2.2 kΩ × rscale in series with C1 = 70 pF × cscale, and
C2 = 3 pF × cscale, with N = 16. phase_ok goes low when a PFD pulse outlasts 25 ps. The model
steps at 20 ps and places every divider edge inside its step by interpolating the ring phase.

The tables (tests/cases/logic/tuning_*.csv) are the ring bench's from a sign-off run, copied by
benches/logic/tables.py. Each case checks the step sequence cycle by cycle, a reset value on every
output, that locked rises only after 32 good cycles and stays high for 100 more, the band against
the table's nearest band at mid (one count of slack), both gain counts within 2 of the table, the
pump code against the counts, and code times gain within 10% of 160 µA·GHz/V.

| Case | Setting | Result |
|---|---|---|
| lock_tt, lock_ss, lock_ff | each corner's tables | lock in 3.11 µs, bands 14, 2, 31, codes 33, 28, 37 |
| band_00000 | tables scaled so that code 0 runs at 4.0 GHz at mid | band 0 |
| band_11111 | code 31 at 4.0 GHz at mid | band 31 |
| beyond_00000 | top of band 0's range one band step below 4.0 GHz | cal_error |
| beyond_11111 | bottom of band 31's range one band step above 4.0 GHz | cal_error |
| flat_gain | every band's tuning cut to 5%, 4.0 GHz between codes 14 and 15 | cal_error |
| reversed_gain | frequency falling with vctrl | cal_error |
| search_ends_at_31 | code 31 3% fast at mid, so every trial keeps its bit | band 31 through the neighbour step |
| divider_leading | ring 1.5% fast, first divider edge 1.5 ns ahead | lock |
| divider_lagging | ring 1.5% slow, first divider edge 40 ps behind | lock |
| reference_stopped | reference stopped for 2 µs in lock | locked and the count cleared with no edge, relock |
| loss_rule | phase_ok forced low in 3, then 4 of 8 cycles | stays locked, then drops and sets loss |
| reset_in_search | rst_n low at cycle 100 of calibration | restarts from the bias step and locks |
| register_restart | restart written in lock | restarts and locks, loss stays clear |
| manual_mode | band and pump code written, search skipped | lock in 1.24 µs |

All 17 cases pass. A separate testbench (benches/logic/tb_reset.sv) holds every input at a known
value with rst_n low and counts unknown output bits, first with both clocks still and then running.
It finds none.

A divider edge can lag the first reference edge after the release by less than one divider period
minus one reference period, because the PFD only sees edges after pump_en rises and reads whichever
comes first as the leader. So the slow start lags by 40 ps, not by nanoseconds.

## Design failures met

### The neighbour of code 0 was never counted

When the search keeps no bit, it ends at code 0 without ever counting it, so the neighbour step had
no count for c to compare with. The neighbour step now counts code 0 in that case, and code 1 keeps
the count of the last trial. The band_00000 case covers it.

### Loss bit with both an asynchronous set and reset

The first loss bit was one flop set asynchronously by ref_lost and reset by rst_n. Yosys's SystemVerilog
reader refuses two asynchronous loads on one flop. The loss output is now the sticky bit ORed with
ref_lost, and the sticky bit is set synchronously from the watchdog's clear.

### Spurious loss after reset

That synchronous set was first taken from the lock detector's reset synchronizer, which was fed by
rst_n and ref_lost together. At power-up it releases on the same edge as the main reset synchronizer
only if neither goes metastable, and one cycle apart would set loss. The watchdog's clear now has its
own synchronizer fed by ref_lost alone, which rst_n already holds low.

### Count held at zero in lock

The first lock detector cleared its count when locked rose, so the count was zero in lock and the
watchdog's asynchronous clear of it could not be seen. The count now stops at 31 while phase_ok stays
high, and the reference_stopped case checks that it falls from 31 to 0 with no reference edge.

### Bench faults

The testbench first held rst_n low from time zero, and since the flops reset on an edge of rst_n,
nothing reset until a clock edge. The testbenches now drive rst_n high and then low. Icarus also
returns 1 from $isunknown of a concatenation, so the checks reduce the vector first. In manual mode
the testbench first wrote its registers right after rst_n rose, while the register block was still
held in reset, and the writes were lost. It now waits four cycles.

## Error budget of the loop-gain trim

The trim holds Kvco × I × R at 4.338e8 Hz, which the linear loop turns into 6.4 MHz at tt with
Kvco 7.73 GHz/V. With the pump forced at code 16 and the filter floating, each counted window
gains Kvco × I16 × R × (T - 2τ) × (C1 / (C1 + C2))² over 4 of ring phase, with T = 256 ns and
τ = R C1 C2 / (C1 + C2). The four windows together give M = Kvco × I16 × R × 223.8 ns at tt, and
16 × 4.338e8 Hz × 223.8 ns is the 1554 of the code's rounding. `pllsim/trim.py` solves the filter
exactly in every window and counts whole div4 edges, and `tests/test_trim.py` holds it to that
formula within 0.05 of a count.

What the trim reads and what the loop runs on differ in the following terms.

| Term | Effect on the bandwidth | Where it comes from |
|---|---|---|
| Weaker pump side | -4.5%, -6.2% and -7.8% for the worst seed at ss, tt and ff | M counts the mean of up and down, and the loop in lock follows the weaker side (worst up/down ratio 8.9%, 12.3% and 15.6% over 20 seeds, cp bench at code 21) |
| Window time | -1.8% to +2.3% | τ runs from 4.05 to 9.11 ns for R × C from 0.64 to 1.44, and only the 2τ of tt is folded into 1554 |
| Quantisation of M | ±2 counts of 56 to 100, ±2% to ±3.6% | six window edges, each in whole div4 edges |
| Rounding of the code | ±0.5 of codes 17 to 28, ±1.8% to ±2.9% | |
| Kvco at the lock voltage against the slope that M sees | +1.1% at tt, +13.2% at ss, +16.4% at ff | M averages the ring's slope over the swing of 70 to 80 mV about mid, and the curve flattens away from its peak slope near mid |
| Ceiling | holds I R at 60 mV | binds only where R is low and the ring slow, for example rscale 0.8 at tt with the slope of tt |

The spread of the pump current over the seeds (22.6 to 29.6 µA at code 21 at tt) does not enter,
because each part's trim counts its own current. R cancels in the product as well. C moves the
filter's zero and pole, which keeps the phase margin between 59 and 64 degrees over 0.8 to 1.2.

Together these give a bandwidth of 5.8 to 7.0 MHz at tt, 6.4 to 7.9 MHz at ss and 6.6 to 8.0 MHz at
ff, with the phase margin at 59.4 degrees or more. We computed the range with a straight ring of the
slope that M sees at each corner (7.64, 7.37 and 7.79 GHz/V, from the model bench's M and the pump
fit's current at code 16) and the pump fit's current a code (1.147, 1.279 and 1.120 µA). For every
rscale and cscale of 0.8, 1 and 1.2, equal currents and the worst seed's ratio either way, and
16 start phases of the ring, `pllsim.trim.loop_gain_count` gave M and `pllsim.trim.trim_code` the
code, with the gain counts of the same ring. `model.linear_loop.LinearLoop` then took the gain at the
lock voltage (7.73, 8.34 and 9.06 GHz/V) and the weaker side's current at that code. The slope that M
sees was taken at the corner's own passives, so its change with the swing over the passive spread is
left out. The model bench gave 5.88 to 7.21 MHz at tt, 6.46 to 7.99 MHz at ss and 6.65 to 8.40 MHz at
ff over its 20 seeds (schematic pump, `signoff sim signoff/pll.toml model --corner tt`, and likewise
at ss and ff), inside the 4 to 10 MHz of the specification.
