# Loop filter resistor trim

The loop filter's zero resistor has a trim of three bits, so that the pump trim can raise the loop
gain where the pump's ceiling on I × R0 stops the code (the hot crossing, where Kvco falls to about
5.4 GHz/V). The logic picks the step (doc/notes/logic.md, Pump code). Calibration counts M at step 0,
and every bench that runs the filter at a fixed point drives the step that the trim chose there. At
step 0 it is the specified 2.2 kΩ filter.

## Design

`loop_filter vctrl c1 rstep0 rstep1 rstep2 vdd vss`. Between vctrl and c1, R_main = 4.4 kΩ × rscale
is always in. Beside it are three branches of 30.8 kΩ (bit 0), 15.4 kΩ (bit 1) and 7.7 kΩ (bit 2),
× rscale, each in series at its c1 end with a CMOS transmission gate. The bit drives the p gate
directly and the n gate through an inverter in the cell, so a branch conducts while its bit is 0:

    R(step) = 2.2 kΩ × rscale × 14 / (14 - step),  step = rstep[2:0] = 0..7

C1 = 70 pF and C2 = 3 pF are unchanged. The behavioural blocks (model/blocks/loop_filter.spice and
model_loop_filter.spice) have the same ports: R_main and a B-source conductance of the branches whose
bit is below vdd/2, with ideal switches.

## Gate sizes and why

A switch unit is one n device and one p device. Each branch has units in proportion to its
conductance (1, 2 and 4 units for bits 0, 1 and 2), repeated as instances, so that every branch carries
the same share of switch resistance. With a fixed total width that split gives the least error at
step 0, where all branches are on.

| Device | Size | Why |
|---|---|---|
| n side of a unit | slvt, 4 fins × 10 | Conducts the low end of the window. Its width is set by leakage: off, its gate tunnels current from c1 when c1 is at vdd - 0.2 V, 0.11 nA a unit at ff (-40 °C, 0.735 V), 0.77 nA for the 7 units. The leakage comes from tunnelling, which does not follow temperature, so it is highest at ff. |
| p side of a unit | lvt, 4 fins × 18 | Conducts the high end of the window, where the n side is weak. It is lvt because an off slvt p side conducted at 125 °C with vdd - 0.2 V on its source (0.4% of R at step 7 at ss, and the error grows with width). |
| bit inverters | rvt, 2 fins a side | The bits are static once the trim loads, so the slow edge into 160 fins of n gates does not matter. rvt leaks least from vdd, and that leakage never reaches the filter. |

A unit has about 125 Ω at tt and 185 Ω at ss with 125 °C. At rscale 0.8 that is 0.75% of the bit-0
branch, which puts R 0.38% above the ideal at step 0 at the ss crossing with the passives low (the
worst case). The gates' own capacitance sits on the branch nodes, behind the branch resistors. An AC
run at 10 MHz (scratch deck, tt, ss and ff) read the capacitance at vctrl as 3000.2 fF at step 0 and
3029 fF at step 7 against 3000.0 fF for an ideal filter. At most that is 29 fF, or 1% of C2, and only
while branches are off. The poles of the branch nodes (7.7 kΩ with about 16 fF) are above 1 GHz. On c1
the gates add nothing against 70 pF.

## Measurement

The preset bench (benches/preset.py) lists loop_filter among its cells, and it now measures the trim
in one more deck. It has eight instances of the filter, one for each step with its bits tied to vss or
vdd, and every c1 sits on a level that a source holds. A current of 1 µA is forced from c1 into each
vctrl, once in each direction, at 0.2 V, vdd/2 and vdd - 0.2 V, and R = (V+ - V-) / 2 µA. Taking the
difference cancels the offset that leakage through the branch resistors would add. A ninth instance
has every bit high, with vctrl and c1 held on the level by sources that read the current the off
branches take.

- `filter_r_error_pct`: the worst |R / R_ideal - 1| over the 8 steps and 3 levels (row filter_r_error, at most 0.5%)
- `filter_leak_na`: the worst current from c1 with every bit high, over the levels (row filter_leak, at most 1 nA)
- `filter_r_step0_kohm`, `filter_r_step7_kohm` (at vdd/2) and `filter_leak_vctrl_na` (the same leakage at vctrl), for information

The preset's own decks hold the filter at step 0 (bits on vss). They now take the cells with
identical parallel transistors merged, as the loop decks do, and that is exact (pllsim/netlist.py).

## Results

These come from `signoff sim signoff/pll.toml preset --corner tt --out build/p_tt` (and ss, ff), and
for the crossings from `--corner ss --at vdd=0.665 --at temp=-40` (cold), `--corner ff --at vdd=0.665
--at temp=125` (hot), `--corner ss --at rscale=0.8 --at cscale=0.8` (passive_low) and `--corner ff --at
rscale=1.2 --at cscale=1.2` (passive_high), all on the schematic netlists. R is in Ω at vdd/2. The
bracket gives the signed error (%) of the worst of the three levels at that step.

| Case | step 0 | step 1 | step 2 | step 3 | step 4 | step 5 | step 6 | step 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2,204 (+0.23) | 2,374 (+0.21) | 2,571 (+0.19) | 2,804 (+0.17) | 3,084 (+0.14) | 3,425 (+0.10) | 3,852 (+0.06) | 4,400 (-0.00) |
| ss | 2,646 (+0.25) | 2,849 (+0.22) | 3,086 (+0.20) | 3,366 (+0.17) | 3,701 (+0.14) | 4,111 (+0.10) | 4,623 (+0.06) | 5,280 (-0.13) |
| ff | 1,763 (+0.22) | 1,898 (+0.20) | 2,056 (+0.18) | 2,243 (+0.16) | 2,467 (+0.13) | 2,740 (+0.10) | 3,081 (+0.05) | 3,520 (-0.00) |
| cold (ss, 0.665 V, -40 °C) | 2,646 (+0.23) | 2,849 (+0.21) | 3,086 (+0.19) | 3,366 (+0.17) | 3,701 (+0.14) | 4,111 (+0.10) | 4,623 (+0.06) | 5,280 (-0.00) |
| hot (ff, 0.665 V, 125 °C) | 1,764 (+0.25) | 1,899 (+0.22) | 2,057 (+0.19) | 2,244 (+0.16) | 2,467 (+0.13) | 2,740 (+0.10) | 3,082 (-0.08) | 3,520 (-0.19) |
| passive_low (ss, 0.8) | 1,766 (+0.38) | 1,902 (+0.34) | 2,059 (+0.30) | 2,246 (+0.26) | 2,469 (+0.21) | 2,742 (+0.16) | 3,083 (+0.09) | 3,520 (-0.09) |
| passive_high (ff, 1.2) | 2,643 (+0.14) | 2,846 (+0.13) | 3,083 (+0.12) | 3,363 (+0.11) | 3,699 (+0.09) | 4,109 (+0.06) | 4,621 (+0.04) | 5,280 (-0.00) |

| Case | filter_r_error_pct | filter_leak_na (c1) | leakage at vctrl (nA) | Preset settle error (%) | Preset leak_na, step 0 (nA) |
|---|---|---|---|---|---|
| tt | 0.2296 | 0.438 | 0.439 | 0.00118 | 0.75 (0.54 before) |
| ss | 0.2513 | 0.275 | 0.276 | 0.0566 | 3.01 (3.42 before) |
| ff | 0.2169 | 0.773 | 0.777 | 0.000044 | 1.00 (0.89 before) |
| cold | 0.2328 | 0.225 | 0.228 | 0.0712 | 0.37 |
| hot | 0.2538 | 0.503 | 0.505 | 0.000036 | 3.49 |
| passive_low | 0.3765 | 0.275 | 0.277 | 0.000063 | 0.85 |
| passive_high | 0.1447 | 0.772 | 0.776 | 0.0113 | 1.00 |

Every row of the bench is met at the three corners and the four crossings, and so are the bench's own
limits (levels, time constant, release step, leakage). The preset's figures moved little. The time
constant rose by 0.1 to 0.2%, because R at step 0 is 0.2% higher. The preset's leakage now includes
the on gates' tunnelling, which adds at tt and ff and cancels part of the preset's at ss. A scratch
sweep over 11 levels from 0.2 V to vdd - 0.2 V at all seven cases found levels between the bench's
three with at most 0.013 percentage points more error (cold: 0.246% at 0.25 V against the bench's
0.233%). The largest anywhere was the bench's own 0.3765% at vdd - 0.2 V at passive_low.
The leakage is near zero at 0.2 V and largest at vdd - 0.2 V, where the n side's gate sits 0.5 V below
its channel. The off branches take about as much from vctrl as from c1 (through their resistors), so
together the filter takes at most 1.55 nA at ff. Against the 20 to 35 µA pump that is under 0.3 ps of
static phase offset.

CPU of the preset bench (cpu_s, s), two runs each of the commit before this change (3c8d048, from a
copy of it) and of this change, one after the other on a machine with a load average of 0.9 at the start:

| Run | tt | ss | ff | cold | hot | passive_low | passive_high |
|---|---|---|---|---|---|---|---|
| before | 3.6, 3.8 | 4.2, 5.0 | 4.4, 4.6 | 3.1, 4.0 | 3.2, 4.6 | 3.2, 4.7 | 4.0, 4.7 |
| after | 5.1, 6.2 | 6.7, 5.7 | 7.1, 6.7 | 5.1, 6.8 | 7.1, 5.0 | 7.1, 4.6 | 8.1, 6.4 |
| after, the runs of the tables above | 5.1 | 4.5 | 5.8 | 4.6 | 4.6 | 4.3 | 5.3 |

The decks alone, each rerun on its own, took 3.2 s (tt) and 3.8 s (passive_low) of ngspice CPU before
and 5.5 s and 5.2 s after. Nearly all of the rise is in the four step transients, where the filter's
transistors (12 once merged) now sit beside the preset's 24. The filter deck itself takes 0.2 s.

## Failures met

### An off slvt p side conducted at 125 °C

The first units were slvt on both sides, 4 fins × 14. At ss and at the hot crossing, step 7 read
0.46% low at vdd - 0.2 V. There the off p side has only 0.2 V of reverse gate bias, and the
subthreshold conduction of its 7 units in parallel with 4.4 kΩ was about 1 MΩ. A wider gate for less
on-resistance made this worse. An lvt p side at 4 × 18 fixes it (step 7 at -0.10% at ss).

### Gate leakage over 1 nA at ff

The same slvt n sides leaked 1.07 nA from c1 at ff (-40 °C), more than at 125 °C. That is
gate-to-drain tunnelling, which follows the 0.535 V between the off gate and c1, not the temperature.
The n side went down to 4 × 10 (0.77 nA). At the low end of the window, which it conducts, R at
step 0 stays within 0.38% at passive_low.

### The solver, and leakage read after a transient op

The first filter deck flipped the bits of one instance between solves. Most solves then needed gmin
stepping, and at tt and ss gmin and source stepping both failed and ngspice's transient op ended the
solve. After such a solve the leakage at vdd/2 read 149 nA, about 1,500 times what a converged solve
reads there (0.1 nA). Each step now has its
own instance with its bits tied, and the outputs of its bit inverters start at their rails by
.nodeset. On its own, an rvt or slvt inverter with its input high, whose output carries only gate
leakage, needed gmin stepping from zero. Even then a sweep over 11 levels met the same failure at tt 0.44 V. ngspice once named a
transistor's internal thermal node as the singular one. 1 TΩ from every node to ground (rshunt,
0.5 pA at the level) and 400 Newton iterations carry every level at every case, and a transient op
now fails the run. Tolerances of 1e-5 and 1e-6 failed to converge at tt, and where they did converge
they gave R within 3e-7 of the defaults, so the deck keeps the defaults.

### The behavioural filter's branches scaled the wrong way

In a B-source expression ngspice puts a braced parameter expression in as text, so
`/ {30.8k*rscale}` read as `/ 30.8k * rscale`. At rscale 0.8 the ideal filter read 2146 Ω at step 0
instead of 1760 Ω. The unit test that runs the bench's deck on the behavioural block caught it. The
braces are now in parentheses. At rscale 1 the two forms agree, which is why the model deck at tt would
not have shown it.

## Tests

tests/test_preset.py holds the trim's law, the resistance from the two directions (an ideal filter
reads 0, a leakage offset cancels, a factor of 2 at any one step and level reads 100%, 100 Ω in
every branch reads the known 0.496%), the failure of a missing, non-finite, swapped or garbled
figure, and the deck's ties of each instance's bits. It also runs the deck in ngspice: on the
behavioural block at rscale 0.8 and 1.2 (error under 1e-4%), on that block with every resistor
doubled (100%), and on the cell at tt (both rows met). tests/test_loop_model.py now checks the cell's
four resistors against the law and against the behavioural blocks' values, bit by bit.

## Not run

The offset bench and the wire-load study were not rerun on the new cell. The offset bench holds its
filter at step 0, which is the step that the trim chooses at every CI corner for the nominal part.
