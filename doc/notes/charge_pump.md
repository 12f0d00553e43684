# Charge pump, dummy-branch buffer and bias

The bias is a beta multiplier in weak inversion. Its unit branch (Nref) and the eight-unit branch (Nwide, over Rref = 58 kΩ) run at 1 µA, so the drop across Rref is n VT ln 8 and follows absolute temperature. The pump sums six binary-weighted copies of the unit device into one PMOS diode (Nsum), which feeds the source and, through Ntransfer and Nsinkref, the sink. Four steering devices send the source and sink currents either to out or to dummy, and cp_amp holds dummy at out. Every mirror device is a self-cascode, an lvt or rvt device at the rail under an slvt device of twice the width with the gates tied, because a single 20 nm device moves its weak-inversion current by about 15% between 0.2 V and 0.45 V of drain voltage.

A third device in series in each of the five pump mirrors lowers the code-20 mismatch to 0.9%, 1.9% and 0.8% (tt, ss, ff) in scratch runs. We left it out because it costs five transistors, and the cells then held 53 in all (bias 14, cp 32, cp_amp 7). With the idle delay and the repeated instances below, the cells now hold 121 (bias 38, cp 66, cp_amp 17).

## Matched devices

Every device instance takes its own threshold offset in the mismatch runs, so a matched device drawn as one instance with many fingers would take a whole 10 mV sigma. Each matched device is now several identical instances with the same total fins, which brings the composite device to 5 mV sigma for four instances:

| Cell | Devices, size of one instance | Instances |
|---|---|---|
| bias | Nref, Nmirror, Ncopy (1 fin each), their cascodes (2 fins each) | 4 |
| bias | Nwide (4 fins, 2 fingers), its cascode (4 fins, 4 fingers) | 4 |
| cp | Nsum, Nsource, Ntransfer, Nsinkref, Nsink (4 fins, 8 fingers each) | 4 |
| cp | their cascodes (4 fins, 4 fingers each) | 4 |
| cp_amp | Ninput, Nfeedback (4 fins each) | 4 |
| cp_amp | Nmirror, Nload (1 fin each) | 3 |

The code legs were left as one instance a bit. They set the absolute current of each code but not the ratio of up to down. The nominal figures did not move: a scratch run of the cp and bias benches at tt with the split cells gave 2.04% of code-20 mismatch, 20.94 µA and 1.015 µA, as before, and the offset bench at ff gave 2.56 ps at code 21 against 2.59 ps before (the difference is the bench's new step control, below).

## Static phase offset

With identical edges at both PFD pins (two ref_rx cells driven from the same source), the first pump delivered a net charge a cycle that did not scale with its current: -0.162 fC at code 11 and +0.013 fC at code 22 at tt, -0.267 fC at code 10 at ff. That is 13 ps and 24 ps of static phase offset at the codes the trim chose for the first loop. The offset bench now measures it at every corner (benches/offset.py). It runs the divider input aligned, 10 ps late and 10 ps early, three cycles each, takes the charge into vctrl a cycle, and reports the divider delay at which that charge is zero, at the trimmed code and three codes either side, with vctrl held at the lock voltage.

The charge had two parts that nearly cancelled at tt and code 22. The first was fixed, about -0.3 fC, from the switch nodes, which each carried a 256-fin cascode drain and two 48-fin switches. The second grew with the current, as if up conducted about 14 ps longer than down. The waveforms showed why. The steering pairs have a dead zone, because a switch whose source sits near vctrl has only 0.35 V of gate drive and conducts only near the end of its gate swing. On the up side the idle switch (gate up, one inverter from the state node) turned off before the main switch (gate upb, two inverters) turned on. During that gap the source current charged psource by about 80 mV, and the charge then ran into vctrl with a 50 µA peak. On the down side dn leads dnb, so the main switch came on first and nothing was dumped.

We tried the changes as netlist variants, each run through the offset bench at tt and ff at codes 11 and 22, and kept four. The steering devices went from 48 to 16 fins and the five pump-mirror cascodes from 256 to 64 fins, which took the fixed part from about -0.32 fC to about -0.10 fC. The steering devices are slvt, so they conduct earlier in the gate swing and the dead zone is shorter. The up idle switch now takes up through two inverters (up_late), so on both sides the main switch turns on before the idle one turns off, which took the part that grows with the current from 11 to 16 ps to about 5 ps at tt. A transmission gate on dn, with dnb delayed to match, so that both main switches sit at the same logic depth, gave -6.7 ps (tt) and -11.3 ps (ss) at code 22 against -0.7 and -3.0 ps without it, and was left out. A delay common to both edges of a pulse moves no charge. The filter was scaled for twice the current (2.5 kΩ, 70 pF, 4.4 pF) and the trim now aims at 40 µA times 4 GHz/V, so the trimmed code is near 21 and a fixed charge costs half as many picoseconds.

| Corner | Trimmed code | Current (µA) | Offset at the trimmed code (ps) | Worst over the code and three either side (ps) |
|---|---|---|---|---|
| tt | 21 | 22.6 | 0.12 | 0.85 |
| ss | 22 | 27.4 | -1.47 | 1.79 |
| ff | 21 | 21.9 | 2.59 | 3.56 |

These come from the offset bench in the clean-clone CI run (`signoff run signoff/pll.toml`) on the schematic netlists, and match the `signoff sim` runs made while designing. A positive offset means the loop settles with the divider late. The row static_offset holds the worst of the seven codes to 3 ps and is missed at ff. The present bench and its figures follow below.

### The fixed charge at ff

Over the seven codes of each corner the charge a cycle fits Q = Q0 + I Δt, a fixed part and a part that scales with the current. The clean-clone CI run gives Q0 = -0.099 fC and Δt = 4.3 ps at tt, -0.078 fC and 4.3 ps at ss, and -0.128 fC and 3.3 ps at ff. At every corner a fixed negative charge is nearly cancelled by up conducting a little longer than down. At ff the fixed part is the largest and the timing part the smallest, so the offset reaches 3.5 ps at code 18, where the current is lowest.

We traced it at ff and code 21 in a scratch deck with zero-volt sources in series with the four steering devices and the amplifier's input. All of the net charge arrives within 100 ps of the edge and none in the quiet part of the cycle, so leakage and the amplifier's input play no part. Nup passes 0.740 fC into vctrl and Ndown takes 0.797 fC. Ndown turns on 7.4 ps before Nup (dn rises 27.6 ps after the source edge, upb falls at 35.0 ps) and turns off 2.6 ps before it. The up idle switch turns on 3.2 ps after Nup turns off, which lifts psource by about 50 mV, and that charge goes to dummy. The gate edges alone move no net charge, because vctrl is held and every gate returns to its level within the cycle. That leaves the channel charge of the main switches, which is taken from vctrl at turn-on and shared with the switch nodes at turn-off, as the likely source of the fixed part. This was not confirmed.

Two variants of the steering devices were run at ff (offset bench's code runs on the split cells, scratch netlists), against 3.53 ps at code 18 and 1.84 ps at code 24 for the present pump:

| Attempt | Code 18 (ps) | Code 24 (ps) | Result |
|---|---|---|---|
| Nup and Nupidle at 12 fins | 3.75 | 1.98 | worse |
| Nup and Nupidle at 20 fins | 3.27 | not run | 0.26 ps better; the operating point of code 24 warned of a singular matrix at up_delay during gmin stepping |

Neither was kept, because 0.26 ps does not bring code 18 under 3 ps with margin and the 20-fin variant did not run at every code. The row static_offset stays missed at ff.

### Steering charge and amplifier offset

The fixed charge sits on the down side alone. We put zero-volt sources in series with the drains of Nup, Ndown, Nupidle and Ndownidle (a scratch copy of the cp netlist) and ran the offset bench's code runs at ff with vctrl at 0.356 V, from code 6 to code 52 (6.4 to 53.5 µA) so that the current spans a wide range. The charge that each main switch passes a cycle fits a fixed part and a part that grows with the current:

| Switch | Fixed part (fC) | Part that grows with the current (ps) |
|---|---|---|
| Nup, into vctrl | +0.004 | 33.9 |
| Ndown, out of vctrl | +0.132 | 30.6 |

The time course shows where it arises. Between code 6 and code 52 the edges do not move, so each switch's charge up to a time t splits into F(t) + I G(t) from the two runs. For Nup, F falls to -0.19 fC while upb falls (the gate edge and the channel both draw charge from vctrl) and returns to +0.004 fC when upb rises. For Ndown, F reaches -0.14 fC while dn rises but has relaxed to -0.09 fC by the time the channel has formed, and the turn-off then takes 0.25 fC out of vctrl. The turn-off of Ndown therefore takes 0.13 fC more than its turn-on gave, every cycle and whatever the current. We did not separate the gate coupling from the channel charge, but the fixed part follows the width of Ndown: 0.132 fC at 16 fins, 0.099 fC at 12 fins and 0.064 fC at 8 fins (Ndown and Ndownidle resized together). The three earlier attempts resized Nup and Nupidle, which is why they moved nothing.

The part that grows with the current is up conducting 3.3 ps longer than down. Ndown turns on about 8 ps before Ndownidle turns off, but upb and up_late cross mid-swing within about a picosecond of each other, so Nup is not yet fully on when Nupidle turns off.

We changed two things in cp:

- Ndown and Ndownidle have 8 fins instead of 16, which halves the fixed part.
- The two inverters that make up_late have one fin instead of two. up_late then crosses mid-swing about 3 ps after upb, and the part that grows with the current falls to 2.3 ps.

The remaining fixed part (0.066 fC on Ndown and 0.014 fC on Nup at ff, from the same split on the final cells) and the 2.3 ps of timing now nearly cancel over the trimmed code and three either side. The smaller Ndown costs compliance at the bottom of the window: at ss, code 63 sinks 69.9 µA at vctrl = 0.2 V against 73.1 µA before, which stays inside the droop of the up side at the top of the window (8.9%, as before).

Variants run through the same code runs (scratch netlists) before the choice:

| Variant | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| cells before the change | 0.82 | 1.69 | 3.53 |
| Ndown and Ndownidle at 8 fins, two-fin delay inverters | | | 1.25 |
| Ndown and Ndownidle at 12 fins, two-fin delay inverters | | | 1.64 |
| all four steering devices at 8 fins, two-fin delay inverters | | | 0.97 |
| 8-fin Ndown, one-fin up_late inverters (kept) | 1.15 | 0.48 | 0.42 |
| 12-fin Ndown, one-fin delay inverters | 0.90 | 1.02 | 2.53 |
| all four at 8 fins, one-fin delay inverters | 1.33 | 0.97 | 0.54 |

The figure is the worst over the trimmed code and three either side, with the amplifier before its change, which is why the kept row differs from the bench's figures below by up to 0.26 ps. The 12-fin Ndown is better at tt but leaves 2.5 ps at ff, and the pump with all four at 8 fins is worse at tt and ss.

The amplifier's offset reaches vctrl through the same switch nodes. With dummy ΔV away from vctrl, psource and nsink move by ΔV whenever the pump steers between out and dummy, and about 10 fF of switch node carries C ΔV into vctrl each cycle. Its offset over the 20 seeds was about 7 mV sigma at every corner with offsets on cp_amp alone, and a fit over the seeds gives 0.97 mV of offset for each mV between the input pair's halves and 0.67 mV for each mV between the mirror's halves. Every instance takes its own 10 mV, whatever its fins, so only more instances lower it. The input pair is now 32 instances of 2 fins a side and the load mirror 20 single fins a side, which replaces the cp_amp rows of the table of matched devices above.

The mirror must run at the current density of Npull, or dummy settles away from vctrl even with nominal devices (see the failures below), so the tail has 27 bias units. Its larger current raises the pair's gm about six times, and with the old 200 fF a variant with a 32-unit tail reached 596 MHz of closed-loop bandwidth at tt with 1.6 dB of peaking. Cmiller is now 800 fF, which keeps the bandwidth at about twice what it was and the peaking under 0.1 dB.

With these cells the offset bench gave the following (`signoff sim signoff/pll.toml offset --corner X --out build/amp_offset_X`, schematic). The column before comes from the same code runs on the cells before the change (a scratch script that imports benches.offset and runs measure_run for the codes alone) and agrees with the clean-clone CI run of commit f09ea88 to 0.01 ps.

| Code | tt before | tt after | Code | ss before | ss after | Code | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| 18 | 0.82 | -0.89 | 19 | -0.88 | -0.61 | 18 | 3.53 | 0.35 |
| 19 | 0.53 | -0.99 | 20 | -1.07 | -0.64 | 19 | 3.18 | 0.21 |
| 20 | 0.31 | -1.04 | 21 | -1.21 | -0.68 | 20 | 2.87 | 0.06 |
| 21 (trim) | 0.07 | -1.15 | 22 (trim) | -1.37 | -0.70 | 21 (trim) | 2.56 | -0.04 |
| 22 | -0.14 | -1.20 | 23 | -1.49 | -0.70 | 22 | 2.30 | -0.15 |
| 23 | -0.29 | -1.27 | 24 | -1.58 | -0.74 | 23 | 2.06 | -0.25 |
| 24 | -0.47 | -1.32 | 25 | -1.69 | -0.72 | 24 | 1.83 | -0.35 |
| static_offset | 0.82 | 1.32 | | 1.69 | 0.74 | | 3.53 | 0.35 |

The offsets are in ps. The row static_offset (at most 3 ps) is now met at every corner, with 1.68 ps of margin at tt, where the timing part is largest.

The amplifier, measured with a scratch DC deck (the offset bench's operating-point deck at the trimmed code and the lock voltage, pump idle, the 20 seeds of pllsim.mismatch on every device of bias, cp and cp_amp, reading dummy against vctrl), a closed-loop AC deck from vctrl to dummy with the idle pump on dummy, and the cp bench (`signoff sim signoff/pll.toml cp --corner X`):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| offset sigma over seeds 1 to 20 (mV) | 7.16 | 3.82 | 6.98 | 3.95 | 7.31 | 3.89 |
| the same with offsets on cp_amp alone (mV) | 6.98 | 3.80 | 6.85 | 3.96 | 7.03 | 3.82 |
| offset of seed 12 (mV) | -7.69 | -4.64 | -7.68 | -5.08 | -7.73 | -4.64 |
| offset with nominal devices (mV) | -0.27 | -0.27 | -0.39 | -0.40 | -0.17 | -0.17 |
| closed-loop bandwidth, -3 dB (MHz) | 75 | 150 | 53 | 106 | 112 | 224 |
| peaking (dB) | 0.00 | 0.04 | 0.00 | 0.02 | 0.00 | 0.04 |
| cp.buffer_offset_mv | 1.82 | 1.74 | 4.20 | 3.79 | 1.23 | 1.23 |

Over seeds 1 to 200 at ff the sigma is 8.47 mV before and 3.75 mV after, so the 20 fixed seeds read it about right. The cp bench's other figures barely move: cp.mismatch_pct is 1.98%, 3.91% and 1.80% (tt, ss, ff) against 2.04%, 4.03% and 1.84%, and icp20_ua is unchanged. The bias bench gives start_ok = 1 at every corner.

The amplifier grows from 17 to 107 transistors, and the offset bench's mismatch runs from 194 to 284 devices. Each offset run takes about 1.6 times the CPU (36 s against 22 s for code 21 at ff, both run side by side), and the whole bench took 922, 856 and 980 s of CPU at tt, ss and ff with the machine loaded to about 13 on 8 cores.

The same bench runs give offset_seed_sigma_ps of 12.75, 12.53 and 13.38 ps and offset_seed_margin_ps of -2.54, 3.60 and -8.01 ps at tt, ss and ff, against -1.5, 6.7 and -30.8 ps in the clean-clone CI run of commit f09ea88. The bench draws the offsets in device order, and with 90 more devices in cp_amp every device of the receivers, PFD and lock window takes a new draw. We therefore also ran the 20 seeds through the bench's seed runs (scratch script) on the old cells, and on the new cells with every device outside cp_amp keeping its old draw:

| Figure | tt | ss | ff |
|---|---|---|---|
| sigma over the seeds, old cells (ps) | 13.01 | 12.29 | 15.53 |
| the same, new cells with the old draws outside cp_amp | 12.73 | 12.30 | 13.26 |
| the same, offset bench | 12.75 | 12.53 | 13.38 |
| worst seed, old cells (ps) | 28.53 (16) | 25.30 (16) | 53.85 (12) |
| the same, new cells with the old draws outside cp_amp | 29.61 (16) | 27.04 (16) | 31.16 (16) |
| the same, offset bench | 29.54 (16) | 28.39 (16) | 31.02 (12) |
| margin to the window, old cells (ps) | -1.53 | 6.71 | -30.85 |
| the same, new cells with the old draws outside cp_amp | -2.61 | 4.95 | -8.14 |
| the same, offset bench | -2.54 | 3.60 | -8.01 |

The old cells reproduce the CI run. With the same draws, seed 12 at ff (the seed with the least current, 3.6 µA) falls from 53.9 to 26.0 ps, because its fixed charge and its amplifier offset were what set it. Seed 16, whose up and down currents differ most, now sets the worst case, and it moves 1.1 ps (tt) and 1.7 ps (ss) the wrong way, since its amplifier offset (5.2 mV at ss before, -0.8 mV after) had partly cancelled its mirror error. At ss the margin loses another 1 ps because window_lead_ps falls from 32.0 to 31.0 ps with the lighter loads on dn, dnb and up (the same window sweep run on both netlists, where tt and ff do not move). The row offset_seed_margin stays missed at tt and ff and is now missed at ss as well (3.60 ps against at least 5). The spread is set by the bias and pump mirrors (review item M1), not by the steering or the amplifier.

The loop bench ran on the new cells at every corner (`signoff sim signoff/pll.toml loop --corner X --out build/amp_loop_X`, schematic) and at tt and ff, in the same session, on the old cells (build/base_loop_X), which reproduce the CI run's figures. Every row of the loop bench is met with both:

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| lock_phase_ps | 0.40 | 2.03 | 3.04 | 0.64 |
| freq_error_ppm | 8.1 | 7.1 | 21.7 | 6.2 |
| spur_dbc | -93.2 | -90.6 | -85.0 | -84.8 |
| power_mw | 3.74 | 3.76 | 5.59 | 5.61 |
| correction_ps | 5.34 | 5.01 | 5.85 | 4.89 |
| model_error_pct | 4.74 | 7.75 | 10.36 | 16.15 |
| CPU of the settling, step and lock runs (s) | 677 | 976 | 690 | 1009 |

The CPU figures come from runs at a machine load of 9 to 13 on 8 cores, so their ratio (about 1.45) is approximate.

The lock phase follows the static offset at each corner. model_error_pct rises at both corners, and at both it is set by the first cycle after the step. There the transistor loop reads within 0.2 ps of its old error (-99.5 against -99.3 ps at tt, -97.1 against -96.9 ps at ff), but the model, which holds no fixed charge or steering timing and starts from the transistor loop's state, reads 2.7 ps (tt) and 5.6 ps (ff) further from it than before. We did not trace this further. The row (at most 20%) keeps 3.8 points of margin at ff. At ss the loop bench ran on the new cells only, and every row is met: lock_phase_ps 1.27, freq_error_ppm 23.2, spur_dbc -84.0, power_mw 2.44, correction_ps 6.74 and model_error_pct 5.52, against 1.93, 16.9, -85.7, 2.42, 6.7 and 3.6 in the clean-clone CI run of commit f09ea88. The model bench (`signoff sim signoff/pll.toml model --corner X --out build/amp_model_X`) gives the CI run's figures at every corner: bandwidth 5.26, 8.99 and 5.12 MHz, phase margin 63.1, 61.3 and 57.3 degrees, jitter 1.46 ps at tt, and over the seeds 1.75 to 12.06, 3.40 to 14.44 and 1.48 to 14.14 MHz with a least phase margin of 44.8, 54.0 and 28.7 degrees.

**Dummy away from vctrl with nominal devices.** The first candidate had 16 single-fin pair devices and 12 single-fin mirror devices a side on the old tail of 4 bias units. Dummy sat 2.8 mV (tt) and 6.3 mV (ss) below vctrl with nominal devices, against 0.3 mV before. The mirror fixes the voltage of drive, and at a quarter of its old current density it no longer gave Npull the current that the output stage needs, so the first stage had to unbalance. The tail now scales with the mirror (27 bias units for 20 fins a side), which keeps the mirror at the density of Npull and brings the nominal offset back to 0.3 mV.

**Pair devices of 4 fins.** With 32 pair devices of 4 fins a side the cp bench's DC sweep at ff warned of a singular matrix at n.xbuffer.nfeedback17#di and failed, and buffer_offset_mv rose to 1.82 (tt) and 4.19 (ss). The pair devices have 2 fins.

**Offset bench stopped at its operating points.** With 24 mirror fins a side and a tail of 32 units, the offset bench at tt stopped in its deck of operating points, on a singular-matrix warning at n.xpll.xcp_amp.nfeedback16#t for code 20 with nominal devices (`signoff sim` of the offset bench at tt on that netlist). From the trimmed code's solution as nodeset, the first Newton step fails for 6 of the 27 codes and seeds of that deck at tt, with the old cells as with the new, and gmin stepping then finds the point. Whether that first step also warns depends on the netlist in no way that we could predict. Of nine variants of the amplifier with the same function, run through the bench's operating-point decks alone at tt, ss and ff, four passed at all three corners, and the failures fell on devices of bias, cp and cp_amp alike. We kept one of the four (32 pair devices of 2 fins, 20 mirror fins, 27 tail units), which also ran through the cp, bias, model and loop benches. The cause stays (review item M5), so any later change of bias, cp or cp_amp can bring the warning back until the benches start from a saved solution of every node.

### Offset bench

Each run now has warm-up cycles and then one cycle at each skew, because a settled cycle repeats to within 0.0002 fC. From the idle operating point the charge settles by about a third a cycle at ss and faster at ff. With some seeds it settles only by half a cycle (seed 1 at tt and ss was still moving by 0.02 fC a cycle after six), and after the matching change so does code 19 at ss with nominal devices (0.039 fC, then 0.023 fC in the fifth and sixth cycles), so every run now has ten warm-up cycles. The bench fails if the last two warm-up cycles differ by more than 0.01 fC. It sets chgtol to 1e-18 with a 10 ps largest step. The default charge tolerance (1e-14 C) is far above the 0.05 fC that matters here, so without it only a 1 ps step limit kept the pulses accurate. A 5 ps or 10 ps limit with the default tolerance moved the charge by 0.05 fC, and 20 ps stopped with "Timestep too small" on the receiver input. With chgtol at 1e-18, code 21 at ff gave -0.0558 fC against -0.0566 fC with the 1 ps step, and took 20 s of CPU instead of 147 s. At ss, code 22 gave -2.437 ps against -2.441 ps with the 1 ps step (both with three warm-up cycles, so neither had settled). The enable of the PFD now rises 0.5 ns before the first edge. Its old PWL had times out of order.

### Mismatch seeds

The offset bench also runs 20 fixed seeds at the trimmed code. Each seed sets a 10 mV sigma delvtrand on every device of both receivers, the PFD, the lock window, the bias, the pump and the amplifier (192 devices), and each value is read back from ngspice. Each seed starts from its own operating point of the bias, pump and amplifier, and its offset is taken at the PFD pins, so it includes what the two receivers add. The lock window's threshold is measured in the same bench with nominal devices, by sweeping the skew one cycle a step (6 ps steps, then 1 ps steps inside the bracket) with a leading and a lagging divider. Note that phase_ok holds out of lock down to a smaller skew than the one that took it out (at ff it read out of lock at 24 ps after 24 ps of lead, and in lock at 24 ps when the skew rose from 20 ps), so the sweep starts each side from aligned edges. The margin is the least distance, over the seeds, from a seed's offset to the window edge on its own side.

Only one seed run has completed, at ff (`signoff sim signoff/pll.toml offset --corner ff`, schematic), and it ran an earlier state of the bench with three warm-up cycles for every run. At ff the nominal codes had settled by then, but several seeds had not (seed 12 moved by 0.04 fC from the last warm-up cycle to the aligned one, which is about 10 ps at its 4.2 µA), so its seed figures are approximate:

| Figure | ff |
|---|---|
| window_lead_ps, window_lag_ps (nominal devices) | 23.0, 24.0 |
| offset_seed_max_ps | 39.4 (seed 12) |
| offset_seed_sigma_ps | 14.4 |
| offset_seed_margin_ps | -15.4 |
| pump current at code 21 over the seeds (µA) | 4.2 to 59.1 |
| CPU of the whole bench (s) | 692 |

At tt and ss the same state of the bench gave window thresholds of 33.0 ps on both sides at ss, and the nominal codes (6 warm-up cycles) gave 0.84 ps at tt and 1.68 ps at ss as the worst of the seven codes. Both runs then stopped at seed 1, which was still settling after six warm-up cycles. The seed runs of the present cells are given below, after the matching changes.

The seeds fail the 5 ps margin by far. At ff the pump current at the trimmed code spreads from 4.2 µA to 59 µA over the 20 seeds (21.9 µA nominal), and the net charge a cycle with aligned edges from -0.80 fC to +0.32 fC. The receivers add less than 1 ps and the amplifier's offset stays within 12 mV, so the spread comes from the weak-inversion mirrors. In weak inversion a mirror's current moves by about 30% for 10 mV, and four instances only halve that. The up/down ratio passes four such pairs, and the absolute current passes the bias pair, the leg and the mirrors. The changes made since are described in the next section.

The smaller cascodes cost compliance at the top of the window. The cp bench gives a code-20 mismatch of 2.04% (tt), 4.03% (ss) and 1.84% (ff) against 1.57%, 2.57% and 1.64% before, and code 63 at ss loses 9% of its up current at vdd - 0.2 V.

### Matching of the bias and the pump mirrors

We sized the matching with a scratch DC deck before running the offset bench. One ngspice process sets the offsets of each seed on every device of bias, cp and cp_amp (the same draws as in the offset bench, which lists these cells first), finds the operating point at code 21 with vctrl held at vdd/2 and up or down steered to out, and reads the current into vctrl and the drop across Rref. All 20 seeds take 15 to 40 s of CPU at a corner. With offsets on one group of devices at a time (cells before the change, tt) the spread splits as follows:

| Offsets on | Sigma of the pump current | Sigma of up against down |
|---|---|---|
| bias only | 45.9% | 0.1% |
| code legs only | 18.2% | 0.0% |
| pump mirrors only | 27.2% | 33.3% |
| all devices | 48.3% | 33.9% |

Note that an offset of Nref reaches the pump twice, through the unit current and through nbias, which the legs mirror. The offset of Nsum is common to up and down, so the ratio depends only on Nsource against Ntransfer and Nsink against Nsinkref. The source and sink resistors are limited by compliance, because their drop grows with the code and must fit below the window edge at code 63.

We made three attempts. The figures are the sigma over seeds 1 to 20 of the mean of up and down, then the sigma and the worst seed of their difference as a share of the mean, all from the scratch DC deck on schematic netlists:

| Attempt | Change | tt | ss | ff | Result |
|---|---|---|---|---|---|
| before | four instances, K = 8 | 48.3%, 33.9% (80%) | 33.5%, 24.5% (56%) | 62.2%, 43.2% (103%) | |
| 1 | source resistors of 60 mV at 1 µA under Nref and each code leg (scaled by its weight), 100 mV under Nmirror and Ncopy, 60 mV at code 21 under the five pump mirrors, K = 32 | 19.9%, 11.9% (30%) | 13.9%, 8.7% (21%) | 26.0%, 15.5% (40%) | not kept, code 63 lost 29% at the window ends at ss, and at ff its operating point warned of a singular matrix |
| 2 | eight instances of Nref, Nwide, Nmirror, Ncopy and the five lower pump devices, K = 64, 40 mV under Nref and the legs, 100 mV under Nmirror and Ncopy, 1 kΩ under the pump mirrors | 16.7%, 14.5% (28%) | 12.0%, 10.2% (21%) | 21.3%, 18.7% (35%) | not kept, see below |
| 3 | attempt 2 without the resistors in the bias, the legs and cp_amp | 31.8%, 14.4% (30%) | 22.3%, 9.8% (22%) | 40.9%, 18.7% (38%) | put in the cells, then taken out (see below) |

The unit current (drop across Rref) spreads by 6.8%, 5.0% and 8.6% in attempt 3, against 20.5%, 14.2% and 27.1% before. A pump resistor of 2 kΩ instead of 1 kΩ lost 21% of the code-63 current at the window ends at ss, which is why attempt 3 had 1 kΩ (20 mV at code 20).

Attempt 2 is the better design, but it does not start reliably from the nodesets of the cp bench and the loop (nbias 0.22 V, pbias 0.48 V). A source resistor leaves the node between the rail and Nref, Nmirror or Ncopy at 0 V at the start of the operating-point search, so every device on it is off. The first Newton step then warned of a singular matrix at xbias.copy_mid in the offset bench's trim point at tt, and at the thermal node of Nref or Nmirror in the cp bench at tt and ff with other instance orders. Gmin stepping found the operating point each time, but the benches fail on the warning. Nodesets for the new nodes, tried in scratch copies of those decks, did not remove it at tt and ff. Attempt 2 therefore waits for a sturdier start of the operating point in the benches and the loop.

### Offset bench with attempt 3

The offset bench ran on the cells of attempt 3 at tt, ss and ff. The tt run is the bench script run directly on the same schematic netlists with the corner's settings, before the warm-up change above (six warm-up cycles for a code, ten for a seed). The ss and ff runs are `signoff sim signoff/pll.toml offset` (build/mirrors_offset_ss2 and build/mirrors_offset_ff) with ten warm-up cycles for both.

| Figure | tt | ss | ff |
|---|---|---|---|
| trimmed code, current (µA) | 21, 22.40 | 22, 26.94 | 21, 22.13 |
| offset at the trimmed code (ps) | -0.02 | -1.68 | 2.42 |
| worst over the code and three either side (ps) | 0.71 | 2.04 | 3.40 |
| window_lead_ps, window_lag_ps | 27.0, 27.0 | 33.0, 33.0 | 23.0, 24.0 |
| offset_seed_sigma_ps | 5.92 | 5.29 | 6.75 |
| offset_seed_max_ps | 17.27 (seed 6) | 11.12 (seed 4) | 26.01 (seed 6) |
| offset_seed_margin_ps | 9.71 | 21.90 | -2.01 |

Before the change the ff seed run gave a margin of -15.4 ps. The row offset_seed_margin is now met at tt and ss and still missed at ff, by seed 6 alone (26.0 ps against a 24.0 ps lag threshold, the next is seed 18 at 12.0 ps). Seed 6 is the seed whose pump current is lowest at every corner (8.5 µA at ff in the DC deck, mean of up and down), so its fixed charge costs the most time. Attempt 2 would raise it to 13.5 µA, but was not run in the offset bench. The row static_offset is still missed at ff, at code 18 (3.40 ps against 3.53 ps before), because the fixed charge of the steering switches did not change.

### Attempt 3 taken out again

With attempt 3 in the cells the loop bench failed at two corners (signoff sim of the loop bench on
those netlists). At ff the settling run stopped with "Timestep too small" 75 ps after a reference edge
at 224 ns, with a 50 ps or a 20 ps largest step and with gear integration alike, and a run at a 5 ps
step was too slow to serve. At tt the model's pump deck at the trimmed code alone warned of a
singular matrix at the amplifier's feedback device. The cells are therefore back to four instances
for each matched device and K = 8, the version with which the loop bench ran at all three corners.
The seed rows (offset_seed_margin and the model's bandwidth and phase margin over seeds) stay
missed with those cells and are listed in signoff/pending. Matching that holds needs a bias and pump
whose operating point the benches find from their nodesets at every corner, which attempts 2 and 3
did not give.

## Measured figures with attempt 3

The bias and cp rows come from `signoff sim signoff/pll.toml bias` and `... cp` at each corner with the cells of attempt 3 (build/mirrors_bias_CORNER and build/mirrors_cp_CORNER), on the schematic netlists. Out was held by a source at seven points from 0.2 V to vdd - 0.2 V, and the pump drove cp_amp on dummy. The column before gives tt from the cells before the matching change.

| Figure | before (tt) | tt | ss | ff |
|---|---|---|---|---|
| bias.start_ok | 1 | 1 | 1 | 1 |
| bias.unit_current_ua | 1.015 | 0.947 | 1.007 | 0.960 |
| bias.current_r_mv | 58.87 | 102.25 | 130.49 | 82.98 |
| cp.icp20_ua (mid window, mean of up and down) | 20.94 | 20.86 | 23.78 | 20.62 |
| cp.mismatch_pct (code 20, worst over the window) | 2.04 | 1.30 | 3.19 | 1.07 |
| cp.droop_pct (codes 1, 20, 63, window ends against mid) | 2.43 | 4.00 | 16.02 | 1.19 |
| cp.buffer_offset_mv (dummy against out, every case) | 1.82 | 1.82 | 4.10 | 1.25 |

Before the change ss and ff gave 24.14 µA, 4.03% and 8.87% droop, and 20.38 µA, 1.84% and 1.23% droop. The droop at ss now comes from code 63, whose up current falls from about 70 µA to 60.4 µA at vdd - 0.2 V, because the pump resistors take part of the headroom. At code 20 the up current at ss falls only from 23.70 µA (mid window) to 23.17 µA (vdd - 0.2 V), 2.2%.

The bias branch runs at 0.95 µA at tt, and a code carries 1.04 µA (1.03 µA before). The ratio of current_r_mv between corners is 1.276 (ss against tt) and 0.812 (ff against tt), against 1.336 and 0.782 for absolute temperature. With K = 8 it was 1.349 and 0.781, and scratch runs at the crossings then (ss at -40 °C and ff at 125 °C, both at 0.665 V with the passive spread reversed) gave 47.1 mV and 78.6 mV, so the drop followed temperature and not the process or the resistor. The crossings were not rerun with K = 64.

## Failures met

**Seed 6 still settling at ff.** In the clean-clone CI run of commit 47e771d the offset bench at ff
printed its seven codes (3.54 ps at code 18) and stopped at seed 6, because the charge a cycle still
moved from 0.0148 fC to 0.0031 fC between its last two warm-up cycles (ten of them). Seed 6 has the
lowest pump current of the 20, so its filter node and the amplifier settle slowest. The bench fails
rather than report an unsettled seed, so signoff took no value for static_offset and
offset_seed_margin at ff. Each seed already starts from its own operating point. The fix: a run
whose last two warm-up cycles still differ by more than 0.01 fC runs once more with 20 warm-up
cycles (benches/offset.py, until_settled), and the bench prints warm_cycles_max, the most that any
run needed. A run still unsettled after 20 fails as before. In `signoff sim` of the offset bench at
ff on the present cells, seed 6 was the one run repeated, and with 20 warm-up cycles it read 6.2 ps
at the PFD pins. The bench then ran to its end: code 18 gives 3.54 ps (static_offset, missed), and
the worst seed is seed 12 at 53.5 ps against a lag threshold of 24.0 ps, a margin of -29.5 ps
(offset_seed_margin, missed). In the clean-clone CI run of commit 57601f5 seed 6 at ff was again
the one run repeated, code 18 gave 3.51 ps and seed 12 53.6 ps, a margin of -29.6 ps. Both rows
stay in signoff/pending with that run's figures.


**Device names.** Pump and bias devices named P... were rejected by ngspice, because OSDI devices must start with N. Every transistor is now named N..., PMOS included.

**Buffer with positive feedback.** The first cp_amp took its feedback on the input device beside the output of the mirror load, which with the inverting output stage closes a positive loop. Dummy sat at a rail, 480 mV from out. The feedback now goes to the diode side (Nfeedback).

**Mirror error from drain voltage.** With single lvt devices the code-20 current was 40 µA instead of about 25 µA, and up and down differed by 30% over the window. The leg devices sat at 0.45 V of drain against 0.22 V in the bias diode, and the source and sink followed out. Self-cascodes in the bias, the legs and the pump mirrors brought code 20 to within 4% of twenty units and the mismatch to 3% (tt) and 5% (ss).

**Compliance at the top of the window.** At ss and code 63 the up switch dropped 65 mV at vdd - 0.2 V, which left the source 0.135 V and cost 10% of its current. The steering devices went to twelve fingers and the pump mirrors to 32 units, and the drop is now about 25 mV at 75 µA.

**Leakage at low codes.** At 125 °C the lvt devices of the 32-unit mirrors leaked about 0.4 µA at code 0, so code 1 read 1.5 to 1.7 µA at ss with 13% between up and down. The lower devices of the five pump mirrors and the code switches are now rvt. Code 1 reads 1.33 µA (up) and 1.40 µA (down) at ss. This also halved the code-20 mismatch, since the rvt self-cascode has a flatter output.

**Buffer offset at the top of the window.** With 75 µA into dummy at ss the first stage of cp_amp ran out of drain voltage at vdd - 0.2 V and the offset reached 10 mV. The mirror load and the output device are now slvt, which keeps the pair's drains higher, and the offset stays under 4.2 mV.

**Resistor current in a transient.** `@r.xbias.rref[i]` written by wrdata in a transient holds one operating-point value on every row, so the first settling check passed on a constant. The bias bench now takes the voltage across Rref as a trace and divides by the resistance that ngspice reports.

**DC start of the pump bench.** At ff a DC sweep that starts cold passes through the bias's zero-current state during gmin stepping and warns of a singular matrix (at xbias.enb, or at a device's thermal node), which the run check treats as a failure. The bench sets `.nodeset` on nbias, pbias and the start-up nodes, which removes the warning at all three corners. Other decks that include the bias may need the same.

**Enable edge with a long time step.** A transient with a 1 ns step limit aborted with "Timestep too small" at ff when en rose with the supply already up. A 0.1 ns limit runs cleanly, and the bias bench uses it.

**Figure names.** Printing `bias.start_ok` made signoff report that no figure was printed. The benches print bare names (`start_ok`), which signoff files under the bench's name.

## The cp bench stopped at the cold crossing

At ss, 0.665 V and -40 °C (make crossings) the first operating point of the cp bench, from its fixed nodesets (nbias 0.22 V, pbias 0.48 V), warned of a singular matrix during gmin stepping, and the bench failed on that warning. Its sweeps had been written and gave 0.89% of code-20 mismatch. The bench now finds the bias cell's operating point alone first (nbias 0.248 V and pbias 0.410 V there) and starts the sweeps from those two voltages. Carrying the start-up nodes over as well (enb and kick, both near zero) brought the warning back for some values and not others in scratch runs, so only the two bias lines are carried. The bench then gave 0.89% at the cold crossing and 2.04%, 4.03% and 1.84% at tt, ss and ff, as before.

## Mismatch at the passive_low crossing

At ss with rscale and cscale at 0.8 the bias current rises with 1/rscale, so code 20 runs at 36.8 µA against 24.1 µA at ss. The up source then loses 5% of its current at vdd - 0.2 V (35.36 µA against 37.26 µA down), and pump_mismatch reads 5.22% against 5%. It is listed in signoff/pending.

A third series device, as described at the top of this note, costs headroom, and the loss here is one of headroom, so we first tried wider cascodes in scratch copies of the cp netlist (cp bench through `signoff sim`, schematic, at the commit of the CI run in the README):

| Attempt | passive_low | ss | tt | ff | Result |
|---|---|---|---|---|---|
| present cells | 5.22% | 4.03% | 2.04% | 1.84% | |
| Nsum, Nsource and Ntransfer at twice the fingers | 6.01% | 4.85% | 2.40% | not run | worse |
| their cascodes at twice the fingers | 4.00% | 3.26% | 1.81% | 1.77% | met at passive_low, but see below |
| both | 3.88% | 3.35% | 1.91% | 1.88% | |
| the source cascode alone at twice the fingers | 7.55% | 6.15% | 3.68% | 3.03% | the mirror ratio moves |
| the sum and transfer cascodes alone | 10.97% | 9.12% | 5.14% | 4.36% | the mirror ratio moves |

Doubling the three PMOS cascodes together lifts the least margin of pump_mismatch from -4.4% to +20%. The source cascode also loads psource, though, and the offset bench at ff with that netlist gave static_offset 3.81 ps (against 3.53 ps) and offset_seed_margin -36.5 ps (against -30.2 ps), both rows already missed. We have not put it in the cells, because it trades one crossing's mismatch for more static offset at a CI corner, and the loop was not run with it.
