# Charge pump, dummy-branch buffer and bias

The bias is a beta multiplier in weak inversion. Its unit branch (Nref, four single fins) and the wide branch (Nwide, 64 units over Rref = 100 kΩ) run at about 1.1 µA, so the drop across Rref is n VT ln 64 and follows absolute temperature. Nmirror and Ncopy, the PMOS pair that closes the loop, each sit over 70 kΩ. The pump does not mirror nbias. A feed of four bias units from pbias (Nfeed, over Rfeed) drives a diode of four leg units (Nlegref, over Rlegref), and its gate node nleg drives the six binary-weighted code legs, each leg unit over its own share of 70 mV. The legs sum into one PMOS diode (Nsum), which feeds the source and, through Ntransfer and Nsinkref, the sink. Those five mirrors sit over 1.2 kΩ each. Four steering devices send the source and sink currents either to out or to dummy, and cp_amp holds dummy at out. Every mirror device is a self-cascode, an lvt or rvt device at the rail under an slvt device of twice the width with the gates tied, because a single 20 nm device moves its weak-inversion current by about 15% between 0.2 V and 0.45 V of drain voltage. The trim may choose any code whose mean current times 2.2 kΩ × rscale stays at or under 60 mV, which the cp bench measures as ceiling_code (23, 17 and 30 at tt, ss and ff, 17 at passive_low) and checks for mismatch together with code 20.

A third device in series in each of the five pump mirrors lowers the code-20 mismatch to 0.9%, 1.9% and 0.8% (tt, ss, ff) in scratch runs. We left it out because it costs five transistors. The cells now hold 444 transistors (bias 46, cp 291, cp_amp 107).

## Matched devices

Every device instance takes its own threshold offset in the mismatch runs, so a matched device drawn as one instance with many fingers would take a whole 10 mV sigma. Each matched device is a set of identical unit instances:

| Cell | Devices, size of one instance | Instances |
|---|---|---|
| bias | Nref, Nmirror, Ncopy (1 fin each), their cascodes (2 fins each) | 4 |
| bias | Nwide (4 fins, 8 fingers), its cascode (4 fins, 16 fingers) | 8 |
| cp | Nfeed (1 fin) | 16 |
| cp | Nfeed cascode (4 fins, 2 fingers), Nlegref (4 fins), its cascode (4 fins, 2 fingers) | 4 |
| cp | code leg k (4 fins each, one bias unit) | 2^k |
| cp | Nsum, Nsource, Ntransfer, Nsinkref, Nsink (4 fins each) | 32 |
| cp | their cascodes (4 fins, 4 fingers each) | 4 |
| cp_amp | Ninput, Nfeedback (2 fins each) | 32 |
| cp_amp | Nmirror, Nload (1 fin each) | 20 |

The leg cascodes and the code switches stay one instance a leg, since they move the current by under 2% (Review of the loop under mismatch, M1).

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

The lock phase follows the static offset at each corner. model_error_pct rises at both corners, and at both it is set by the first cycle after the step. There the transistor loop reads within 0.2 ps of its old error (-99.5 against -99.3 ps at tt, -97.1 against -96.9 ps at ff), but the model, which holds no fixed charge or steering timing and starts from the transistor loop's state, reads 2.7 ps (tt) and 5.6 ps (ff) further from it than before. That was the model's miss of its aligned divider edge, since mended (doc/notes/loop.md, The model's aligned divider edge missed its time). The row (at most 20%) keeps 3.8 points of margin at ff. At ss the loop bench ran on the new cells only, and every row is met: lock_phase_ps 1.27, freq_error_ppm 23.2, spur_dbc -84.0, power_mw 2.44, correction_ps 6.74 and model_error_pct 5.52, against 1.93, 16.9, -85.7, 2.42, 6.7 and 3.6 in the clean-clone CI run of commit f09ea88. The model bench (`signoff sim signoff/pll.toml model --corner X --out build/amp_model_X`) gives the CI run's figures at every corner: bandwidth 5.26, 8.99 and 5.12 MHz, phase margin 63.1, 61.3 and 57.3 degrees, jitter 1.46 ps at tt, and over the seeds 1.75 to 12.06, 3.40 to 14.44 and 1.48 to 14.14 MHz with a least phase margin of 44.8, 54.0 and 28.7 degrees.

**Dummy away from vctrl with nominal devices.** The first candidate had 16 single-fin pair devices and 12 single-fin mirror devices a side on the old tail of 4 bias units. Dummy sat 2.8 mV (tt) and 6.3 mV (ss) below vctrl with nominal devices, against 0.3 mV before. The mirror fixes the voltage of drive, and at a quarter of its old current density it no longer gave Npull the current that the output stage needs, so the first stage had to unbalance. The tail now scales with the mirror (27 bias units for 20 fins a side), which keeps the mirror at the density of Npull and brings the nominal offset back to 0.3 mV.

**Pair devices of 4 fins.** With 32 pair devices of 4 fins a side the cp bench's DC sweep at ff warned of a singular matrix at n.xbuffer.nfeedback17#di and failed, and buffer_offset_mv rose to 1.82 (tt) and 4.19 (ss). The pair devices have 2 fins.

**Offset bench stopped at its operating points.** With 24 mirror fins a side and a tail of 32 units, the offset bench at tt stopped in its deck of operating points, on a singular-matrix warning at n.xpll.xcp_amp.nfeedback16#t for code 20 with nominal devices (`signoff sim` of the offset bench at tt on that netlist). From the trimmed code's solution as nodeset, the first Newton step fails for 6 of the 27 codes and seeds of that deck at tt, with the old cells as with the new, and gmin stepping then finds the point. Whether that first step also warns depends on the netlist in no way that we could predict. Of nine variants of the amplifier with the same function, run through the bench's operating-point decks alone at tt, ss and ff, four passed at all three corners, and the failures fell on devices of bias, cp and cp_amp alike. We kept one of the four (32 pair devices of 2 fins, 20 mirror fins, 27 tail units), which also ran through the cp, bias, model and loop benches. The cause stays (review item M5), so any later change of bias, cp or cp_amp can bring the warning back until the benches start from a saved solution of every node.

### Offset bench

Each run now has warm-up cycles and then one cycle at each skew, because a settled cycle repeats to within 0.0002 fC. From the idle operating point the charge settles by about a third a cycle at ss and faster at ff. With some seeds it settles only by half a cycle (seed 1 at tt and ss was still moving by 0.02 fC a cycle after six), and after the matching change so does code 19 at ss with nominal devices (0.039 fC, then 0.023 fC in the fifth and sixth cycles), so every run now has ten warm-up cycles. The bench fails if the last two warm-up cycles differ by more than 0.01 fC. It sets chgtol to 1e-18 with a 10 ps largest step. The default charge tolerance (1e-14 C) is far above the 0.05 fC that matters here, so without it only a 1 ps step limit kept the pulses accurate. A 5 ps or 10 ps limit with the default tolerance moved the charge by 0.05 fC, and 20 ps stopped with "Timestep too small" on the receiver input. With chgtol at 1e-18, code 21 at ff gave -0.0558 fC against -0.0566 fC with the 1 ps step, and took 20 s of CPU instead of 147 s. At ss, code 22 gave -2.437 ps against -2.441 ps with the 1 ps step (both with three warm-up cycles, so neither had settled). The enable of the PFD now rises 0.5 ns before the first edge. Its old PWL had times out of order.

### Zero of charge outside the bracket

The bench used to divide the charge with aligned edges by the mean slope over ±10 ps. Beyond the reset overlap only one of up and dn grows with the skew, so the slope on the lag side is the up current alone and on the lead side the down current alone. Where a seed's up and down currents differ and its zero lies outside ±10 ps, the mean slope misplaces the zero. Seed 16 at ff, with up about a third of down, read 30.4 ps, while its charge crosses zero at 62.8 ps.

The bench now moves its bracket to the zero. A run warms up with the divider at a centre c and then takes one cycle each at c, c + 10 ps and c - 10 ps, from the same operating point and with the same warm-up rule as before (a repeat with 20 warm-up cycles while the charge still moves). The first run is centred on aligned edges. While the three charges have one sign, the next centre is the zero extrapolated along the outermost segment on the side of the zero, or interpolated between two earlier points of opposite sign. Once the bracket holds the zero, the offset comes from the segment that holds it, between the centre and the side the zero lies on, and the current (current_ua, and the seed table's column) is that segment's slope. After four re-centrings, or where the charge stops rising towards zero or its zero lies beyond ±150 ps, the run fails. The bench prints the runs of every code and seed (runs_codeNN, runs_seedNN), and seeds.csv has them as a column.

The offset bench was rerun on the present cells (`signoff sim signoff/pll.toml offset --corner ff --out build/offset_ff_zero`, and the same at tt and ss into build/offset_tt_zero and build/offset_ss_zero, schematic, commit 1b5eb79 on the cells of f09ea88). The older figures come from the clean-clone CI run of commit f09ea88. Offsets are at the PFD pins.

| Corner | Seed | Before (ps) | Zero of charge (ps) | Current at the zero (µA) | Re-centrings |
|---|---|---|---|---|---|
| ff | 12 | 53.85 | 68.43 | 3.20 | 2 |
| ff | 16 | 30.42 | 63.10 | 10.26 | 2 |
| ff | 19 | 24.02 | 43.46 | 15.02 | 2 |
| ff | 11 | 26.04 | 43.14 | 9.52 | 2 |
| ff | 4 | -17.49 | -24.08 | 7.85 | 1 |
| tt | 16 | 28.53 | 48.16 | 12.33 | 2 |
| tt | 19 | 23.69 | 36.90 | 15.31 | 1 |
| tt | 12 | 25.48 | 30.10 | 5.06 | 1 |
| tt | 11 | 21.55 | 30.02 | 11.32 | 1 |
| tt | 4 | -22.15 | -28.06 | 10.26 | 1 |
| ss | 16 | 25.30 | 34.63 | 16.13 | 1 |
| ss | 19 | 22.93 | 30.11 | 20.27 | 1 |
| ss | 4 | -25.03 | -29.14 | 15.88 | 1 |

| Figure | ff before | ff | tt before | tt | ss before | ss |
|---|---|---|---|---|---|---|
| offset_seed_max_ps | 53.85 (seed 12) | 68.43 (seed 12) | 28.53 (seed 16) | 48.16 (seed 16) | 25.30 (seed 16) | 34.63 (seed 16) |
| offset_seed_margin_ps | -30.85 | -45.42 | -1.54 | -21.16 | 6.71 | -2.62 |
| offset_seed_sigma_ps | 15.53 | 23.22 | 13.01 | 17.73 | 12.28 | 14.62 |
| seeds re-centred once, twice | | 8, 4 | | 9, 1 | | 9, 0 |
| offset_ps (code 18 at ff and tt, 25 at ss) | 3.53 | 3.57 | 0.82 | 0.82 | 1.69 | 1.68 |
| current_ua (trimmed code) | 21.86 | 21.67 | 22.46 | 22.29 | 27.37 | 27.60 |
| cpu_s | 640 | 1031 | 582 | 892 | 540 | 818 |

The worst seed at ff is still seed 12, now 45.4 ps past the 23.0 ps lag threshold. Seeds 16, 19 and 11 lie past the lag threshold too, and seed 4 lies 2.1 ps past the lead threshold (22.0 ps). At tt the worst seed is seed 16, 21.2 ps past the 27.0 ps lag threshold, with seeds 19, 12 and 11 past it and seed 4 past the lead threshold (26.0 ps). At ss seed 16 lies 2.6 ps past the 32.0 ps lag threshold, so offset_seed_margin, met there before, is now missed at every corner. The window thresholds are those of the CI run. The nominal codes stay inside their first bracket, and their offsets move by under 0.04 ps because the slope is now that of one segment (lag at ff and tt, lead at ss). Seeds whose zero lies within ±10 ps move by at most 1.1 ps for the same reason. The extra runs cost 61% more CPU at ff, 53% more at tt and 52% more at ss.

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

## Matching for 10 mV of threshold mismatch

The cells described at the top replace those of attempt 3. The cp bench now runs the 20 fixed seeds of the offset and model benches (pllsim.mismatch, bias, cp and cp_amp listed first and in that order, so each device takes the same draw), each seed as two operating points at code 21 with vctrl at vdd/2, one steering up and one steering down, every offset read back. Two rows hold the spread: pump_current_spread, the sigma over the seeds of ln I with I the mean of up and down (at most 20%), and pump_ratio_spread, the sigma of (up - down) / I (at most 10%). Code 21 is the code that calibration chooses at tt and ff (22 at ss). The bench holds it fixed, because calibration (pllsim.loop.calibrate) took 40 s of CPU at tt and 42 s at ff on the ring's cells, against 21 to 36 s for the whole cp bench.

The figures come from `signoff sim signoff/pll.toml cp --corner CORNER --out build/c5_cp_CORNER` on the schematic netlists. The column before is the same bench on the cells of commit e2cebc0, which agrees with the DC probe of the Review of the loop under mismatch, M1 (52%, 35% and 70% for the current, 33%, 24% and 42% for the ratio).

| Figure | before (tt, ss, ff) | tt | ss | ff |
|---|---|---|---|---|
| current_spread_pct | 52.2, 34.8, 70.7 | 6.76 | 4.83 | 8.77 |
| ratio_spread_pct | 33.0, 23.9, 42.1 | 5.58 | 3.90 | 7.19 |
| mean of up and down over the seeds (µA) | 5.6 to 47.2, 10.3 to 42.6, 3.4 to 58.1 | 22.6 to 29.6 | 25.4 to 31.2 | 21.9 to 30.5 |
| worst seed, (up - down) / I | 80%, 56%, 103% | 12.3% | 9.0% | 15.6% |
| icp20_ua | 20.9, 24.1, 20.4 | 22.89 | 25.49 | 22.38 |
| mismatch at code 20, worst over the window | 2.04%, 4.03%, 1.84% | 1.24% | 3.39% | 0.95% |
| mismatch at code 26, worst over the window | 2.12%, 4.64%, 1.81% | 1.36% | 4.62% | 0.87% |
| droop_pct (codes 1, 20 and 26) | | 1.01 | 3.82 | 0.99 |
| buffer_offset_mv | | 1.20 | 2.53 | 0.86 |

The geometric mean over the seeds sits 9% (tt), 6% (ss) and 13% (ff) above the nominal current at code 21. Each group of parallel weak-inversion instances conducts the mean of exponentials of its offsets, which is larger than the exponential of their mean, so the mismatched legs run a little strong. The bias bench (`signoff sim signoff/pll.toml bias --corner CORNER --out build/c4_bias_CORNER`) starts at every corner and gives 1.139, 1.268 and 1.114 µA with 113.9, 152.2 and 89.1 mV across Rref at tt, ss and ff. The ratios between corners (1.336 and 0.782) are those of absolute temperature.

### Offset and seeds on the merged cells

With the rebuilt bias and pump mirrors, the new steering and amplifier and the new lock window together,
`signoff sim signoff/pll.toml offset --corner CORNER --out build/m_offset_CORNER` (schematic, the
re-centring bench) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| static offset, worst of the trimmed code and three either side (ps) | 1.32 | 0.90 | 0.39 |
| window threshold, lead and lag (ps) | 37.0, 35.0 | 42.0, 39.0 | 35.0, 34.0 |
| offset_seed_sigma_ps | 2.94 | 2.92 | 2.97 |
| offset_seed_max_ps | 8.49 | 8.95 | 7.09 |
| offset_seed_margin_ps | 28.5 | 33.1 | 27.9 |
| CPU of the bench (s) | 2,309 | 1,943 | 2,211 |

Every seed's zero lay inside its first bracket. The seed sigma fell from 12.5 to 13.4 ps on the old
bias with the new amplifier to under 3 ps, because the seeds' pump current now spreads by under 9%.
The bench costs about 3.5 times its CPU on the old cells (640 s at ff), since the pump blocks hold 444
transistors against 121 and a run's cost follows them.

### What sets the spread

We sized the cells with that review's probe decks (scratch copies, not part of the project) and the cp bench. With about 100 mV of degeneration under Nref, Nmirror, Ncopy and the legs, and 1.8 kΩ under 16 instances of each pump mirror, the probe split the sigma of ln I at tt into Nmirror with Ncopy 10.2%, Nref 7.7%, Nwide 3.1%, Nsum 3.3% and the other groups under 2% (11.6% in all, 6.7% for the ratio). Nref's offset reaches the legs twice, through the unit current and through nbias, so the legs no longer mirror nbias. They mirror a degenerated diode fed from pbias, and Nref's offset then acts only through the loop of the beta multiplier, divided by n VT ln 64.

In weak inversion a source resistor cuts a device's current offset by 1 + gm R, that is 1 + (I R) / (n VT), so 70 mV cuts it about 3.5 times at tt. The drop grows with absolute temperature and with rscale, to about 150 mV at ss, and that is what bounds it. The pump resistors also take headroom from the up source at the top of the window. The review's headroom probe gave these mismatches at ss on cells with 70 mV drops (both steering pairs on, worst over the window):

| Pump mirrors | code 20 | code 22 | code 24 | code 26 | code 28 |
|---|---|---|---|---|---|
| 16 instances over 1.8 kΩ | 3.74% | 4.30% | 4.98% | 5.78% | 6.70% |
| 32 instances over 1.5 kΩ | 3.52% | 3.97% | 4.50% | 5.12% | 5.84% |
| 32 instances over 1.2 kΩ (kept) | 3.40% | 3.75% | 4.16% | 4.64% | 5.20% |

With 32 instances over 1.2 kΩ the ratio spread is a little lower than with 16 over 1.8 kΩ (5.6% against 7.9% at tt), and the trim may go to code 26, which leaves four codes above the 22 that calibration chooses at ss. That ceiling is pllsim.loop.ICP_CEILING, where calibrate clamps the code, and the cp bench measures its mismatch and droop at code 26 in place of code 63. The control logic needs the same clamp at 26. The ceiling later became one on I × R rather than a code (doc/notes/logic.md).

### Passive_low crossing

`signoff sim signoff/pll.toml cp --corner ss --at rscale=0.8 --at cscale=0.8 --out build/c5_cp_passive_low` gives 5.21% at code 20 (5.22% before) and 7.95% at code 26, so pump_mismatch stays missed there. The bias current follows 1/rscale, so code 26 runs at 50 µA, and the up current falls from 49.8 µA at mid-window to 46.4 µA at vdd - 0.2 V. Holding 5% there would need a ceiling below code 20. The ceiling on I × R now stops the trim at code 17 there, where the mismatch is 4.15%, but the row still holds code 20 to 5%, which reads 5.09% (`--out build/trim_cp_passive_low`). The spread rows are met at that crossing (4.58% and 3.63%).

Two more crossings ran with the same bench: ss at -40 °C (`--corner ss --at temp=-40`) gives 0.48% of mismatch and spreads of 8.77% and 7.23%, and ff at 0.665 V and 125 °C (`--corner ff --at vdd=0.665 --at temp=125`) 4.57%, 4.82% and 3.91%. The other crossings were not run, and neither were the offset and model benches or the loop bench at tt and ss on these cells.

### Loop bench at ff

Attempt 3 stopped the loop's settling run at ff, so the loop bench ran at ff on these cells (`signoff sim signoff/pll.toml loop --corner ff --out build/bias_loop_ff3`, schematic, 1575 s of CPU). It ran through every run and met every row:

| Figure | ff |
|---|---|
| band, icp_code | 31, 21 |
| lock_phase_ps (lock, lock_typical) | 1.85 |
| phase_ok_min (lock_flag) | 0.9998 |
| freq_error_ppm (lock_frequency) | 20.4 |
| model_error_pct (model_agreement) | 10.2 |
| spur_dbc | -85.2 |
| power_mw | 5.61 |
| divide_count, correction_ok | 16, 1 |
| step_first_error_ps, step_last_error_ps | -96.9, 42.5 |

The settling run took 50 ps steps, with no retry. Two earlier runs of the bench at ff stopped in the model's fit of the pump, as described below.

### Failures met

**The amplifier on a degenerated nbias.** The first version degenerated Nref as well, which lifts nbias by the drop, to 0.335 V at tt. cp_amp takes its tail and its 400-fin sink from nbias, so their currents rose many times, and dummy fell 59 mV below out at vdd - 0.2 V at every code (cp bench at tt, against 1.8 mV before). Nref is therefore left as it was, and the legs get their own degenerated reference from pbias, which nothing else uses.

**Two operating points of the leg reference at ss.** With 100 mV under Rmirror and the feed, the feed's self-cascode had under 100 mV of drain voltage at ss, where the drops reach 150 mV. Operating points solved one window point at a time then settled at some points on a feed current 9% low (down current 22.9 µA at 0.244 V between 24.7 and 25.1 µA at its neighbours, pump_mismatch 9.29% at code 20), while a DC sweep through the same point gave 25.0 µA. Every drop went from 100 to 70 mV at tt, after which the points at ss agreed with the sweep (3.74% at code 20).

**Window sweeps at ff.** A DC sweep started from the nominal point stopped at its first point at ff ("Timestep too small", trouble at xbias.ref_mid, after gmin and source stepping failed) for code 1 at the low end of the window, and warned of a singular matrix during gmin stepping at ss. The same point solved as an operating point converged. Each sweep's first point is now solved and judged by the bias cell's figures (pllsim.operating_point), and the sweep starts from every node of that point, so it has no search to make.

**The model's pump fit at ff.** The first loop bench at ff on these cells ran its settling and step runs and then stopped in the model's fit of the pump (model/blocks_fit.py). Its operating point at code 0, started from the hand nodesets of the undegenerated bias (pbias 0.48 V against 0.41 V now), failed after gmin and source stepping with trouble at xbias.ref_mid. With the nodesets moved near the running point (pllsim.loop.ANALOG_NODESETS and the cp bench's own) it converged, but the pump transient, started with uic from that point, drove pref to 1.13 V in its first step, because uic leaves the internal nodes of every device at zero. Code 0 has no current to pull pref back, so code 1 read no current and the fit failed. The transient now solves its first point with the .ic nodes held, and code 1 reads 1.04 µA up and 1.14 µA down in a scratch run of the same deck.

**Warnings inside printed lines.** ngspice writes its notes and warnings unbuffered, so a warning of gmin stepping could land inside a printed node voltage ("xbias.ref_degen = 1.244030e-01Warning: ..."), and the measure reader failed on the cut number. pllsim.spice and pllsim.mismatch now take notes and warnings out before reading values.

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

**Enable edge with a long time step.** A transient with a 1 ns step limit aborted with "Timestep too small" at ff when en rose with the supply already up. A 0.1 ns limit ran cleanly. The bias bench now sets the charge tolerance so that the truncation error shortens the step through the ramp, under a 2 ns limit (see the simulation cost below).

**Figure names.** Printing `bias.start_ok` made signoff report that no figure was printed. The benches print bare names (`start_ok`), which signoff files under the bench's name.

## The cp bench stopped at the cold crossing

At ss, 0.665 V and -40 °C (make crossings) the first operating point of the cp bench, from its fixed nodesets (nbias 0.22 V, pbias 0.48 V), warned of a singular matrix during gmin stepping, and the bench failed on that warning. Its sweeps had been written and gave 0.89% of code-20 mismatch. The bench now finds the bias cell's operating point alone first (nbias 0.248 V and pbias 0.410 V there) and starts the sweeps from those two voltages. Carrying the start-up nodes over as well (enb and kick, both near zero) brought the warning back for some values and not others in scratch runs, so only the two bias lines are carried. The bench then gave 0.89% at the cold crossing and 2.04%, 4.03% and 1.84% at tt, ss and ff, as before. That start has since given way to the solved operating point below.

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

## Operating points from a solved start

Every deck that holds the bias now starts from an operating point that the same bench solves first with nominal devices (pllsim/operating_point.py). The solve begins from the hand nodesets (cp.BIAS_NODESET and PUMP_NODESET, loop.ANALOG_NODESETS), which serve only this first search. It accepts a singular-matrix warning printed before gmin or source stepping completes, and it judges the point it found by the bias cell's own figures instead: the current through Rref, nbias, and pbias below vdd. An op that fails, gmin and source stepping that both fail, a missing figure or a figure outside its range still fails the bench. The later decks start from every circuit node of that point, with a .nodeset for DC, op and noise decks and for transients that solve their own operating point, and with a .ic for transients that run with uic. A mismatch seed solves its own point from the nominal one, is judged by the seed ranges, and its transient starts from its own point.

| Figure | Range, nominal devices | Range, seeds | Found, nominal devices | Found, 20 seeds |
|---|---|---|---|---|
| current through Rref | 0.4 to 2.5 µA | 0.15 to 5 µA | 0.65 to 1.77 µA | 0.31 to 2.25 µA |
| nbias | 0.12 to 0.5 V | 0.08 to 0.55 V | 0.16 to 0.26 V | 0.13 to 0.28 V |
| vdd - pbias | 0.12 to 0.5 V | 0.08 to 0.55 V | 0.15 to 0.27 V | 0.13 to 0.29 V |

The found values are the loop's analog blocks (code 21, vctrl at vdd/2) at tt and at the 16 crossings of ss and ff with 0.665 and 0.735 V, -40 and 125 °C and rscale 0.8 and 1.2, solved by a scratch script around `operating_point.solve` on the schematic netlists. The disabled bias carries 0.04 to 95 nA with both gates at their rails, so the zero-current state and a rail-stuck gate fall outside every range.

A scratch copy of the bias with 40 kΩ under Nref, 100 kΩ under Nmirror and Ncopy and Rref at 98 kΩ (about 40 mV and 100 mV of degeneration at 1 µA) reproduced the start that took attempts 2 and 3 out. Through the plain run check, the loop's analog operating point warned of a singular matrix at Nmirror1's internal node at tt and at ss, 0.665 V, -40 °C, and at mirror_mid at ff, 0.665 V, -40 °C, at each of codes 1, 20, 21, 33 and 63. The solve found and passed every one of those points (nbias 0.258 V at tt), and the 20 seeds started from the nominal point solved without a warning. Over the same corners and crossings that copy gave 0.64 to 1.73 µA, nbias 0.21 to 0.29 V and pbias 0.28 to 0.35 V below vdd with nominal devices, and 0.41 to 2.16 µA, 0.18 to 0.33 V and 0.24 to 0.41 V over the seeds, which set the upper ends of the gate ranges.

The cells are unchanged, so the benches' figures should move by no more than the solver's tolerance. We ran `signoff sim signoff/pll.toml BENCH --corner tt --out build/NAME` (schematic) on the commit before this change and on this one:

| Bench | Figures, before | Figures, after | CPU (s), before and after |
|---|---|---|---|
| bias | start_ok 1, 1.015 µA, 58.869 mV | the same | 30.2, 39.6 |
| cp | 20.94 µA, 2.0422%, droop 2.4299%, 1.8229 mV | 20.94 µA, 2.0422%, droop 2.4300%, 1.8229 mV | 1.4, 2.3 |
| model | 5.2641 MHz, 63.139°, seeds 1.7505 to 12.075 MHz and 44.818°, 1.4639 ps | the same | 433, 498 (total) |
| offset | trimmed 0.067 ps, worst 0.817 ps, 22.457 µA, seeds 28.53 ps, margin -1.537 ps | 0.058 ps, 0.819 ps, 22.489 µA, 28.51 ps, -1.513 ps | 594, 682 |

The offset bench's charges start from a point that now differs in its last digits, and they settle to 0.01 fC a cycle (its settling check), which is about 0.0003 fC here. The ring deck of the model bench, which did not change, took 166 s and then 199 s, so the CPU figures of the two runs differ mostly by the machine's load. The loop bench at tt ran through after the change with the figures of the README's tt column (0.40 ps, 8.1 ppm, -93.2 dBc, 3.74 mW, 4.7%), and the model bench ran through at ss, 0.665 V and -40 °C.

**Device internal nodes take no start value.** print all lists the BSIM-CMG devices' internal nodes (such as n.xbias.nref2#t), but .nodeset and .ic on them are ignored with a warning. A solution therefore carries the circuit nodes alone, and every deck now fails on a start value that names no node.

**The cp bench's sweeps from one start.** With the six window sweeps in one deck, all started from the nominal code's point, the fourth sweep (code 20, down) warned of a singular matrix at n.xbias.nref2#t during gmin stepping at ss, 0.665 V and -40 °C (`signoff sim signoff/pll.toml cp --corner ss --at vdd=0.665 --at temp=-40`). Each sweep now runs in a deck of its own from its own case, whose point (code and steering at the window's low end) is solved from the nominal one in a single deck. The bench then ran clean at that crossing with 0.889% of code-20 mismatch (0.888% before).

**Notes inside printed values.** ngspice writes its notes unbuffered, and the note of the next case's gmin stepping landed inside a value that print all had written (`5.533194e-Note: Starting dynamic gmin stepping`). The solve now writes each point with wrdata to a file of its own, and the run check takes notes out before it reads printed measures.

## Simulation cost of the bias bench

The start-up run took a 0.1 ns largest step over its 3 µs, about 30,000 steps and 130 s of CPU at tt. With ngspice's default charge tolerance (1e-14 C) the truncation error never limits the step on these nodes, so that limit was the only control. The deck now sets chgtol to 1e-18 C and a 2 ns largest step. The truncation error then keeps the steps short through the supply ramp and the start-up, and lets them grow once the current has settled, which takes about 1,500 steps.

The bench also prints settle_ns, the time from which the unit current stays within 10% of its final value, interpolated at the last crossing of that band. We hold start_ok exactly, settle_ns within 2% and the currents within 0.1%. The operating point is unchanged. The settling times before the change come from the same function applied to the start-up traces of the baseline run.

| Corner | settle_ns, before | settle_ns, after | unit_current_ua, before and after | CPU (s), before | CPU (s), after |
|---|---|---|---|---|---|
| tt | 62.40 | 62.42 | 1.13897, 1.13897 | 166.9 | 9.7 |
| ss | 68.20 | 68.22 | 1.26795, 1.26795 | 173.9 | 9.8 |
| ff | 57.26 | 57.33 | 1.11351, 1.11351 | 176.6 | 9.5 |

start_ok was 1 in every run, and operating_point_current_ua and current_r_mv did not change in their printed digits. The figures before come from the baseline CI run of commit f3bc08d, and those after from `signoff sim signoff/pll.toml bias --corner tt --out build/new_bias_tt` (and ss, ff) at commit 92f8343. Both are schematic figures. The settling time moved by 0.12% at most. The machine ran both sets with a load average of about 20 on its 8 cores, so both CPU columns are inflated by the load. The four crossings of make crossings (ss at 0.665 V and -40 °C, ff at 0.665 V and 125 °C, and the two passive ones) each met bias_start with the new deck, in 9.5 to 10.9 s of CPU, and none stopped on a short step.


## Simulation cost of the offset bench

The offset bench was the second largest bench of the sign-off, with 2,417, 2,281 and 2,725 s of CPU at tt, ss and ff in the clean-clone CI run of commit 213b47e. Nearly all of it went into the transient runs of the seven codes and 20 seeds. Each run held ten warm-up cycles and three measured ones, with steps of at most 10 ps between edges, and took about 78 s of CPU at tt.

### Where the warm-up went

The warm-up was not spent on the pump's switching. Under uic, ngspice starts the charges of the BSIM-CMG devices from zero bias whatever the .ic gives, so the first time step pulls every high-impedance node away from its operating point. In the run of code 23 at tt, pbias fell from 0.396 V to 0.091 V and nbias rose from 0.222 V to 0.287 V at the first step. The charge a cycle then read 0.08, 0.19, 0.11, 0.054, 0.036 and 0.033 fC before it settled at 0.032 fC. A deck of one PMOS whose gate is held by 1 fF shows the same, with the gate moving from its .ic of 0.4 V to 0.59 V at the first step. At the end of the warm-up the pump blocks' node voltages differed from the idle operating point by under 10 µV, and a .ic of all 137 circuit nodes taken from a settled run gave the same recovery, so no start value of the nodes can remove it.

### Changes

| Change | Effect |
|---|---|
| An offset run holds its edges off until 29 ns (QUIET_START, 1 ns before) and keeps two warm-up cycles, repeated with 10 and then 20 where the last two differ by more than 0.01 fC | the bias recovers with few long steps instead of through eight cycles of edges |
| Every deck of the bench takes at most 40 ps between edges (MAX_STEP, 10 ps before), with chgtol at 1e-18 as before | about 40% fewer time points |
| The window sweeps run in the pool beside the codes and seeds | wall time only |

The window sweeps keep their 1 ns start and their one warm-up cycle, and the settling check is unchanged. The quiet start is set by ss, where the bias recovers slowest. The idle pump blocks at ss, started under uic from their operating point, are back within 0.06 mV (pbias) and 0.07 mV (dummy) at 28 ns, where the first cycle's charge window opens, and tests/test_offset_start.py holds all three bias nodes to 0.1 mV there. In scratch runs of seeds 1 and 6 at ss, a 29 ns start gave aligned charges within 0.0002 fC of a 41 ns start (-0.02389 against -0.02411 fC, and 0.04477 against 0.04499 fC). A 17 ns start left them 0.002 and 0.005 fC away, and seed 1 failed the settling check.

### Tolerance

Every offset that the bench prints (each code, the trimmed code, the worst code, each seed at the PFD pins and the worst seed) may move by at most 0.05 ps, and each window threshold by at most 0.05 ps, so offset_seed_margin_ps may move by at most 0.1 ps. A charge may move by 0.002 fC and current_ua by 0.5%. The counts (trimmed code, runs of each code and seed, mismatch devices) and vctrl_mv, which calibration sets, must not move. The charge a cycle of a settled run scatters by about 0.0003 fC from one cycle to the next, which is 0.013 ps at 23 µA, and the bench reads one cycle a skew, so 0.05 ps is about four times what the bench itself resolves. warm_cycles_max now counts the cycles after the quiet start, so it reads 2 where it read 10 or more.

These single runs were made by a scratch script around benches.offset (deck and analyse_bracket) on the schematic netlists, with each corner's trimmed code and lock voltage from calibration:

| Run of code 23 at tt | CPU (s) | Time points | Zero of charge (ps) |
|---|---|---|---|
| 1 ns start, ten warm-up cycles, 10 ps (the bench before) | 77.8 | 8,231 | -1.2168 |
| the same with KLU | 82.5 | 8,218 | -1.2315 |
| the same with 20 ps | 50.2 | 5,892 | -1.2285 |
| the same with 40 ps | 44.6 | 4,686 | -1.2181 |
| the same with 100 ps | 50.4 | 4,003 | -1.2236 |

The first row reproduces the baseline CI run of commit f3bc08d for code 23 exactly. The machine was loaded to 15 to 27 on its 8 cores during these runs.

### Bench figures before and after

The figures after come from `signoff sim signoff/pll.toml offset --corner tt --out build/offset_tt` (and ss, ff, each with its own --out) at commit 7ce492a, schematic. The offsets of the codes before were read from the run folders of the baseline CI run of commit f3bc08d, with that commit's analysis, for the codes that it had finished. That run had not finished the bench, so the worst offsets, the seed figures and the CPU before come from the clean-clone CI run of commit 213b47e, whose bench and cells are the same. The window thresholds before were read from the f3bc08d run's window sweeps.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| offset_trim_ps | 1.2168 | 1.2196 | 0.6372 | 0.6566 | 0.5663 | 0.5834 |
| offset_ps (static_offset) | 1.317 | 1.3219 | 0.777 | 0.7798 | 0.7125 | 0.7037 |
| window_lead_ps | 37.0146 | 37.0411 | 41.9903 | 42.0139 | 35.0167 | 35.0057 |
| window_lag_ps | 35.0082 | 35.0385 | 38.9996 | 39.0168 | 34.0428 | 34.0132 |
| offset_seed_max_ps | 7.24 | 7.2426 | 8.37 | 8.3675 | 5.59 | 5.6051 |
| offset_seed_margin_ps | 29.77 | 29.7986 | 32.76 | 32.7772 | 29.43 | 29.4007 |
| runs of every code and seed | 1 | 1 | 1 | 1 | 1 | 1 |
| cpu_s | 2,417 | 1,025 | 2,281 | 955 | 2,725 | 1,155 |

| Corner | Code | Offset before (ps) | Offset after (ps) | Change (ps) | Charge before (fC) | Charge after (fC) |
|---|---|---|---|---|---|---|
| tt | 20 | -1.0866 | -1.0640 | +0.0226 | 0.02502 | 0.02449 |
| tt | 21 | -1.1361 | -1.1193 | +0.0167 | 0.02753 | 0.02707 |
| tt | 22 | -1.1864 | -1.1898 | -0.0034 | 0.03013 | 0.03012 |
| tt | 23 | -1.2168 | -1.2196 | -0.0027 | 0.03213 | 0.03236 |
| tt | 24 | -1.2501 | -1.2576 | -0.0075 | 0.03447 | 0.03471 |
| ss | 14 | -0.4230 | -0.4318 | -0.0088 | 0.00765 | 0.00784 |
| ss | 15 | -0.5402 | -0.5192 | +0.0210 | 0.01052 | 0.01010 |
| ss | 16 | -0.5881 | -0.5798 | +0.0083 | 0.01217 | 0.01198 |
| ss | 17 | -0.6372 | -0.6566 | -0.0194 | 0.01399 | 0.01445 |
| ff | 25 | -0.3835 | -0.3891 | -0.0056 | 0.01077 | 0.01093 |
| ff | 26 | -0.4508 | -0.4486 | +0.0021 | 0.01316 | 0.01310 |
| ff | 27 | -0.5141 | -0.5137 | +0.0004 | 0.01560 | 0.01559 |
| ff | 28 | -0.5663 | -0.5834 | -0.0171 | 0.01780 | 0.01840 |

Every compared figure lies inside its tolerance. The largest moves are 0.023 ps on an offset, 0.030 ps on a window threshold, 0.0006 fC on a printed charge and 0.03 ps on offset_seed_margin_ps, which loses 0.03 ps of its 24.4 ps of margin at ff and gains at tt and ss. current_ua reads 26.53, 22.01 and 31.53 µA at tt, ss and ff after, against 26.40, 21.96 and 31.43 µA from the trimmed code's run before (0.5%, 0.2% and 0.3%). The slope comes from the early cycle there, whose charge of about -0.23 fC moved by 0.0011 fC at tt, and the offset, which divides a charge 7 times smaller by it, moved by 0.003 ps. The run before had not reached the seeds, so we ran seed 5, which sets the margin on the lead side at every corner, through commit f3bc08d's measure_offset from a scratch script. At the PFD pins it read -7.2420, -8.3683 and -5.5907 ps at tt, ss and ff before, against -7.2426, -8.3675 and -5.6051 ps in the bench after. The other seeds were compared only through the worst offset and the margin. offset_seed_sigma_ps reads 2.90, 3.42 and 2.54 ps after. Over the three corners the bench's CPU fell from 7,423 s to 3,135 s (58%), and each of its 27 offset runs now takes about 30 s at tt against 78 s. The runs after were made side by side with other benches on a machine loaded to 19 to 28 on its 8 cores, so the pool found no idle core and every run went in turn, in 2,156, 2,067 and 2,291 s of wall time at tt, ss and ff.

### Tried and dropped

We also tried a transient that solves its own operating point (no uic, the same .ic on the pump nodes). The charge a cycle was settled from the first cycle (0.0323 fC within 0.0002 fC for code 23 at tt, 27 s of CPU with four warm-up cycles). But the operating point of the whole deck failed for seed 6 at ff, where gmin and source stepping both failed, and it warned of a singular matrix at internal nodes of the lock window for code 14 and seed 1 at ss, so it was dropped then. It is now the normal start, with a start value for every node of the receivers, PFD and lock window, a judge of the point it finds and the quiet start kept for a point that is not found (next section). KLU took 6% more CPU than the sparse solver on one run and moved the zero by 0.015 ps. A 100 ps step limit took more CPU than 40 ps. Starting each code and seed from the trimmed code's settled state gains nothing, for the reason given above.

## Offset runs from a solved start

Each code and seed run now finds its own operating point at the start of the transient instead of running under uic. The pump nodes (bias, cp and cp_amp under xpll) are held by .ic at the case's point from the bench's deck of operating points, so the bias starts where it belongs and the devices' charges agree with it. The receivers, PFD and lock window take a .nodeset from one operating point of those cells alone, with nominal devices, both inputs low and the PFD disabled, which the bench solves once (detector_start, 0.2 to 1.4 s of CPU). Without that nodeset each run warned of a singular matrix at internal nodes of the lock window and of the pump's up delay and went through gmin stepping, about 1 s at tt. With it no code or seed at tt or ss needed gmin stepping, nor any at ff but seeds 2, 5 and 6.

The first edges come at 1 ns, as in the window sweeps. One warm-up cycle at the centre goes before the aligned cycle, and the settling check now compares those two, which see the same skew, against the same 0.01 fC. Before, it compared two warm-up cycles and read the aligned cycle after them. A run that still moves is repeated with 10 and then 20 warm-up cycles, as before. Every deck of the bench now saves only the four signals that it reads, which took about 4% off a run and left its charges the same in every printed digit.

The point that ngspice finds is judged before the run is read. A singular-matrix warning, or a failed dynamic gmin stepping that true gmin or source stepping then completes, passes only before the initial transient solution. That table must hold every held pump node within 1 mV of the case's point, with up and dn low and upb and dnb high. A run whose point is not found, or that fails the judge, prints a line and is run again with every node of the receivers, PFD and lock window held by .ic as well, and if that fails too, from the quiet start under uic with two warm-up cycles, exactly as before this change. The bench prints how many runs took each (held_starts, quiet_starts).

These single runs of code 20 at tt come from a scratch script around benches.offset (deck, run_deck and the charge a cycle), started from the deck and point of the bench's run, on the schematic netlists and a machine loaded to 10 to 15 on its 8 cores:

| Run of code 20 at tt | Time points | CPU (s) | Charge a cycle, from the first (fC) |
|---|---|---|---|
| quiet start under uic, two warm-up cycles (before) | 2,676 | 28.2 | 0.02567, 0.02478, then 0.02449 aligned |
| solved start, two warm-up cycles | 1,862 | 22.5 | 0.02502, 0.02480, then 0.02481 aligned |
| solved start, one warm-up cycle | 1,525 | 17.1 | 0.02502, then 0.02480 aligned |
| the same, saving four signals | 1,525 | 16.6 | the same |
| the same with the detectors' nodeset (run beside the row above, which took 17.7 s then) | 1,520 | 15.5 | 0.02473, then 0.02457 aligned |

The start under uic was still falling by 0.0003 fC a cycle when it read the aligned cycle, while the solved start had settled within 0.00001 fC after its first cycle. Its first cycle, 0.0002 fC away from the rest, is why one warm-up cycle stays. The window sweeps keep their start under uic. From a solved start the coarse sweep at tt took 8,775 time points against 8,880 and the same CPU, so only the saved signals changed there. A 3e-18 C charge tolerance would have cut the coarse sweep by 17%, but it moved a pin skew by 0.05 ps and the charges by up to 0.0007 fC from one cycle to the next, so it was not taken. Larger step limits (80 and 200 ps) on the solved start cut the time points but not the CPU, and made the charge scatter more.

### Failures met

**Detectors' point at ff.** With ref_in and div_in tied straight to a 0 V source, the detectors' operating point at ff (-40 °C) failed in every stepping method, with the receiver's mid node at fault, and the bench stopped. Through the offset deck's own 200 Ω × rscale source resistors it solves at every corner, in 0.5 s at tt and 1.4 s at ff. A bench whose detectors' point is still not found prints a line and runs on without that nodeset.

**Seeds 5 and 6 at ff.** At ff ngspice finds no operating point for seed 5 from the guessed start, with or without the detectors' nodeset (gmin, true gmin and source stepping all fail, with a singular matrix at n.xlock.nload4), much as seed 6 failed when this start was first tried. Held by .ic at the nominal detectors' point through the search, it solves at once. Its offset at the PFD pins read -5.577 ps in the bench run below, against -5.591 ps from the quiet start (in the ff run of commit 57ad3ab, build/offset_ff) and -5.605 ps before this change. Seed 6 missed in dynamic gmin stepping and was found by true gmin stepping, which the first version of the start rejected. It is now judged like any other found point, as the operating-point solve of pllsim.operating_point does.

### Tolerance

Every offset that the bench prints (each code, the trimmed code, the worst code, each seed at the PFD pins and the worst seed) may move by at most 0.05 ps, as in the change before. The window thresholds may move by at most 0.05 ps, offset_seed_margin_ps by 0.1 ps and offset_seed_sigma_ps by 0.02 ps. current_ua may move by 0.5% and a printed charge by 0.002 fC. The counts (trimmed code, runs of each code and seed, mismatch devices) and vctrl_mv must not move, and warm_cycles_max reads 1 where it read 2. tests/test_offset_start.py runs code 23 at tt both ways and holds the offset to 0.05 ps and the current to 0.5%. The solved start reads a cycle of code 21 at tt 0.0007 fC apart (0.02 ps) when only the detectors' start values change in their last digits, which is the scatter that step control leaves from one run to the next.

### Bench figures before and after

The figures before come from `signoff sim signoff/pll.toml offset --corner tt --out build/base_tt` (and ss, ff) on commit 56fdbf4, whose bench and cells are those of the clean-clone CI run of 8cf283f. They reproduce the figures of the table of the change before and of README in every printed digit. The figures after come from `signoff sim signoff/pll.toml offset --corner tt --out build/offset_tt3` at commit 57ad3ab, `--corner ss --out build/offset_ss3` at f1b27d0 and `--corner ff --out build/offset_ff4` at 1e224f7. The commits after 57ad3ab change only what a run does once its solved start fails, and no run at tt or ss failed it. All are schematic figures. The runs went two at a time beside the other benches of the machine, at a load of 7 to 15 on its 8 cores.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| offset_trim_ps | 1.2196 | 1.2196 | 0.6566 | 0.6482 | 0.5834 | 0.5719 |
| offset_ps (static_offset) | 1.3219 | 1.3151 | 0.7798 | 0.7805 | 0.7037 | 0.7197 |
| window_lead_ps | 37.0411 | 37.0411 | 42.0139 | 42.0139 | 35.0057 | 35.0057 |
| window_lag_ps | 35.0385 | 35.0385 | 39.0168 | 39.0168 | 34.0132 | 34.0132 |
| current_ua | 26.53 | 26.53 | 22.01 | 21.98 | 31.53 | 31.42 |
| offset_seed_sigma_ps | 2.9037 | 2.9017 | 3.4225 | 3.4199 | 2.5445 | 2.5423 |
| offset_seed_max_ps | 7.2426 | 7.2388 | 8.3675 | 8.3535 | 5.6051 | 5.5771 |
| offset_seed_margin_ps | 29.7986 | 29.8023 | 32.7772 | 32.7753 | 29.4007 | 29.4286 |
| warm_cycles_max | 2 | 1 | 2 | 1 | 2 | 1 |
| runs with a held start, a quiet start |  | 0, 0 |  | 0, 0 |  | 1, 0 |
| runs of every code and seed | 1 | 1 | 1 | 1 | 1 | 1 |

| Corner | Largest move of a code's offset (ps) | Largest move of a seed's offset at the pins (ps) | Largest move of a printed charge (fC) | Move of current_ua |
|---|---|---|---|---|
| tt | +0.0142 (code 22) | +0.0233 (seed 14) | -0.00042 (code 22) | -0.01% |
| ss | -0.0274 (code 16) | +0.0252 (seed 10) | +0.00061 (code 16) | -0.13% |
| ff | -0.0160 (code 31) | -0.0372 (seed 18) | +0.00054 (code 31) | -0.36% |

| Corner | Code | Offset before (ps) | Offset after (ps) | Change (ps) |
|---|---|---|---|---|
| tt | 20 | -1.0640 | -1.0691 | -0.0051 |
| tt | 21 | -1.1193 | -1.1270 | -0.0077 |
| tt | 22 | -1.1898 | -1.1756 | +0.0142 |
| tt | 23 | -1.2196 | -1.2196 | +0.0000 |
| tt | 24 | -1.2576 | -1.2541 | +0.0035 |
| tt | 25 | -1.2990 | -1.2871 | +0.0119 |
| tt | 26 | -1.3219 | -1.3151 | +0.0068 |
| ss | 14 | -0.4318 | -0.4285 | +0.0034 |
| ss | 15 | -0.5192 | -0.5272 | -0.0080 |
| ss | 16 | -0.5798 | -0.6072 | -0.0274 |
| ss | 17 | -0.6566 | -0.6482 | +0.0083 |
| ss | 18 | -0.7044 | -0.7011 | +0.0033 |
| ss | 19 | -0.7332 | -0.7444 | -0.0112 |
| ss | 20 | -0.7798 | -0.7805 | -0.0007 |
| ff | 25 | -0.3891 | -0.3867 | +0.0024 |
| ff | 26 | -0.4486 | -0.4513 | -0.0027 |
| ff | 27 | -0.5137 | -0.5102 | +0.0034 |
| ff | 28 | -0.5834 | -0.5719 | +0.0115 |
| ff | 29 | -0.6158 | -0.6149 | +0.0009 |
| ff | 30 | -0.6792 | -0.6652 | +0.0140 |
| ff | 31 | -0.7037 | -0.7197 | -0.0160 |

Every compared figure lies inside its tolerance. The largest moves are 0.037 ps on a seed's offset (seed 18 at ff), 0.027 ps on a code's offset (code 16 at ss), 0.0006 fC on a printed charge, 0.36% on current_ua, 0.028 ps on offset_seed_margin_ps and 0.003 ps on offset_seed_sigma_ps. The window thresholds did not move in any printed digit, since the sweeps changed only in the signals they save. Every code and seed still took one bracket. The earlier runs of the same start at commit 8f42c36 (build/offset_tt2 and build/offset_ss, whose detectors' deck tied the inputs to 0 V) gave 0.029 ps as the largest move at tt and 0.027 ps at ss.

| Corner | CPU before, CI run of 8cf283f (s) | CPU before, rerun here (s) | CPU after (s) | Less than the CI run | Less than the rerun |
|---|---|---|---|---|---|
| tt | 942 | 956 | 655 | 30.5% | 31.5% |
| ss | 870 | 761 | 570 | 34.5% | 25.2% |
| ff | 1,079 | 992 | 806 | 25.3% | 18.8% |

The runs of 8f42c36 printed 643 s at tt and 541 s at ss, so the same bench read 2% and 5% apart from one run to the next here. A code or seed run fell from about 2,680, 2,500 and 2,930 time points to 1,515, 1,385 and 1,710 at tt, ss and ff, and at ff from about 30 s to 20 s of wall time. The parts that did not change now weigh more. The two window sweeps took about 195 s at ff (9,887 and 7,291 time points), calibration about 50 s and the operating points about 8 s, a quarter of the bench before and nearly a third after. At ff seed 5 also spent 18 s on the start that was not found before its held start. So ff stays short of 30% less CPU against both figures before, and ss reaches it only against the CI run. Each window cycle at ff spends about 86 of its 440 time points on the falling edges of the two sources, which the PFD ignores, but that stimulus is the loop's own (pllsim.loop.reference_pwl) and was not changed here. The crossings and the wire-load runs of the offset bench were not repeated.

## Seeds of the cp bench from the start of their own direction

In a yield run of the cp bench over seeds 1 to 200 at ff (`make yield`, commit 60a44ed, schematic),
the down cases of seeds 31, 54, 80, 107 and 175 found no operating point ("Transient op failed,
timestep too small" after gmin and source stepping), and the bench stopped with no figure. Every up
case solved. One deck solved every seed's up case and then its down case, all from the nodeset of
the nominal point steering up, and the down state lies far from it: the switches flip and the pump's
output branches trade places. From the nodeset of the nominal point steering down the five failing
cases all solved (scratch script on that run's netlists, 20 to 24 µA down at code 21).

The bench now solves the nominal point at code 21 in both directions (direction_starts) and runs the
seeds as two decks side by side, the up cases from the up point and the down cases from the down
point, each case setting its seed's offsets. tests/test_pump_bias.py runs seed 31 steering down at
ff from the down point; from the up point that deck exits 1.

The tolerance for this change is the operating point's own: each seed's currents within 0.1%, and
the spread rows within 0.01 of a percentage point. `signoff sim signoff/pll.toml cp --corner C --out
build/cpfix_C` (commit 9958a0d, schematic) against the clean-clone CI run of b2eb63a (README): every
up current is unchanged in its printed digits, the down currents moved by at most 0.06% (seed 1 at
tt, 26.4011 to 26.4168 µA), current_spread_pct by at most 0.0002 and ratio_spread_pct by at most
0.0005 (3.89253 to 3.89302% at ss). The ceiling, window sweeps and mismatch rows did not change.
