# Charge pump, dummy-branch buffer and bias

The bias is a beta multiplier in weak inversion. Its unit branch (Nref) and the eight-unit branch (Nwide, over Rref = 58 kΩ) run at 1 µA, so the drop across Rref is n VT ln 8 and follows absolute temperature. The pump sums six binary-weighted copies of the unit device into one PMOS diode (Nsum), which feeds the source and, through Ntransfer and Nsinkref, the sink. Four steering devices send the source and sink currents either to out or to dummy, and cp_amp holds dummy at out. Every mirror device is a self-cascode, an lvt or rvt device at the rail under an slvt device of twice the width with the gates tied, because a single 20 nm device moves its weak-inversion current by about 15% between 0.2 V and 0.45 V of drain voltage.

A third device in series in each of the five pump mirrors lowers the code-20 mismatch to 0.9%, 1.9% and 0.8% (tt, ss, ff) in scratch runs. We left it out because it costs five transistors, and the cells then held 53 in all (bias 14, cp 32, cp_amp 7). The cp now has 36 with the idle delay.

## Static phase offset

With identical edges at both PFD pins (two ref_rx cells driven from the same source), the first pump delivered a net charge a cycle that did not scale with its current: -0.162 fC at code 11 and +0.013 fC at code 22 at tt, -0.267 fC at code 10 at ff. That is 13 ps and 24 ps of static phase offset at the codes the trim chose for the first loop. The offset bench now measures it at every corner (benches/offset.py). It runs the divider input aligned, 10 ps late and 10 ps early, three cycles each, takes the charge into vctrl a cycle, and reports the divider delay at which that charge is zero, at the trimmed code and three codes either side, with vctrl held at the lock voltage.

The charge had two parts that nearly cancelled at tt and code 22. The first was fixed, about -0.3 fC, from the switch nodes, which each carried a 256-fin cascode drain and two 48-fin switches. The second grew with the current, as if up conducted about 14 ps longer than down. The waveforms showed why. The steering pairs have a dead zone, because a switch whose source sits near vctrl has only 0.35 V of gate drive and conducts only near the end of its gate swing. On the up side the idle switch (gate up, one inverter from the state node) turned off before the main switch (gate upb, two inverters) turned on. During that gap the source current charged psource by about 80 mV, and the charge then ran into vctrl with a 50 µA peak. On the down side dn leads dnb, so the main switch came on first and nothing was dumped.

We tried the changes as netlist variants, each run through the offset bench at tt and ff at codes 11 and 22, and kept four. The steering devices went from 48 to 16 fins and the five pump-mirror cascodes from 256 to 64 fins, which took the fixed part from about -0.32 fC to about -0.10 fC. The steering devices are slvt, so they conduct earlier in the gate swing and the dead zone is shorter. The up idle switch now takes up through two inverters (up_late), so on both sides the main switch turns on before the idle one turns off, which took the part that grows with the current from 11 to 16 ps to about 5 ps at tt. A transmission gate on dn, with dnb delayed to match, so that both main switches sit at the same logic depth, gave -6.7 ps (tt) and -11.3 ps (ss) at code 22 against -0.7 and -3.0 ps without it, and was left out. A delay common to both edges of a pulse moves no charge. The filter was scaled for twice the current (2.5 kΩ, 70 pF, 4.4 pF) and the trim now aims at 40 µA times 4 GHz/V, so the trimmed code is near 21 and a fixed charge costs half as many picoseconds.

| Corner | Trimmed code | Current (µA) | Offset at the trimmed code (ps) | Worst over the code and three either side (ps) |
|---|---|---|---|---|
| tt | 21 | 22.6 | 0.12 | 0.85 |
| ss | 22 | 27.4 | -1.47 | 1.79 |
| ff | 21 | 21.9 | 2.59 | 3.56 |

These come from the offset bench in the clean-clone CI run (`signoff run signoff/pll.toml`) on the schematic netlists, and match the `signoff sim` runs made while designing. A positive offset means the loop settles with the divider late. The row static_offset holds the worst of the seven codes to 3 ps and is missed at ff. No mismatch seeds were run.

The smaller cascodes cost compliance at the top of the window. The cp bench gives a code-20 mismatch of 2.04% (tt), 4.03% (ss) and 1.84% (ff) against 1.57%, 2.57% and 1.64% before, and code 63 at ss loses 9% of its up current at vdd - 0.2 V.

## Measured figures

The bias rows come from `signoff sim ... bias` at each corner with the first pump. The cp rows come from `signoff sim signoff/pll.toml cp` at each corner with the present pump (16-fin slvt steering, 64-fin cascodes, delayed up idle switch). All are on the schematic netlists. Out was held by a source at seven points from 0.2 V to vdd - 0.2 V, and the pump drove cp_amp on dummy.

| Figure | tt | ss | ff |
|---|---|---|---|
| bias.start_ok | 1 | 1 | 1 |
| bias.unit_current_ua | 1.015 | 1.141 | 0.991 |
| bias.current_r_mv | 58.87 | 79.41 | 45.98 |
| cp.icp20_ua (mid window, mean of up and down) | 20.94 | 24.14 | 20.38 |
| cp.mismatch_pct (code 20, worst over the window) | 2.04 | 4.03 | 1.84 |
| cp.droop_pct (codes 1, 20, 63, window ends against mid) | 2.43 | 8.87 | 1.23 |
| cp.buffer_offset_mv (dummy against out, every case) | 1.82 | 4.20 | 1.23 |

The ratio of current_r_mv between corners is 1.349 (ss against tt) and 0.781 (ff against tt), against 1.336 and 0.782 for absolute temperature. Scratch runs at the crossings (ss at -40 °C and ff at 125 °C, both at 0.665 V with the passive spread reversed) gave 47.1 mV and 78.6 mV, so the drop follows temperature and not the process or the resistor.

## Failures met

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
