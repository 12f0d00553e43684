# Control voltage preset

The preset forces vctrl and the C1 node of the loop filter to one of three taps of a resistor ladder through CMOS transmission gates. The ladder is gated by a header and a footer for each hold input, so it draws its 1.2 to 2.1 mA only while a hold is asserted. A 50 kΩ pair from the supplies to the mid tap keeps the idle ladder near mid and draws 7 µA at all times. The cell holds 24 FinFETs.

## Failures met

### Idle ladder floated to vdd and leaked 1 µA into C1

With every hold low, the gated ladder has no defined voltage. At ss and 125 °C the header leaks about four times more than the footer, so the ladder settled within 30 mV of vdd. The p-side of every transmission gate then sat at a gate-source voltage near zero with 0.3 V across it, and C1 took 0.9 µA. Against the 20 µA pump that is about 200 ps of static phase offset. We fixed it with the keeper pair, which holds the idle taps within 0.1 V of mid, and made the header and footer rvt, which leaks a fifth of lvt. The leakage at mid is now 1.7 nA at ss. A 150 kΩ keeper still let 65 nA through, so the keeper cannot be made much weaker.

### Level error at the reversed passive crossing

The first gate devices had about 15 Ω each, or 6% of the ladder. Their resistance rises faster than the ladder's over the corners, so the ±50 mV steps shrank on top of the supply scaling. At ss with rscale 0.8 the high level was 7.0 mV low. We made the gate devices three times wider (5 Ω at tt) and moved the outer legs from 178 to 188 Ω to keep the taps right at tt. The same crossing now gives 4.0 mV.

### Time constant fit ran past the release

The fit of the C1 time constant took every point whose error lay between 0.5% and 50% of the step. After the hold fell, the error rose again into that band, and the fit refused the waveform. The fit now stops where the hold falls.

### Bench could not find the loop filter

The bench named only vctrl_preset as its cell, so the netlist that signoff hands over had no loop_filter subcircuit and ngspice stopped on an unknown subckt. The bench entry lists both cells.

## Results

The settling figures are the worst of four steps of 0.1 V (low from above, mid from both sides, high from below). Levels are offsets of the held voltage from vdd/2 - 0.05 V, vdd/2 and vdd/2 + 0.05 V. The leakage comes from the charge on both capacitors over 300 ns with no hold asserted, starting at mid.

| Corner | Settle error (%) | Tau (ns) | Low, mid, high (mV) | Step error (%) | Leakage (nA) | vctrl drift (mV) |
|---|---|---|---|---|---|---|
| tt | 0.0014 | 5.73 | 0.12, 0.07, 0.02 | 0.10 | 0.27 | 0.002 |
| ss | 0.065 | 8.75 | 2.47, 0.36, 3.19 | 5.7 | 1.71 | 0.011 |
| ff | 0.00003 | 3.48 | 2.24, 0.34, 2.92 | 5.2 | 0.45 | 0.004 |
| ss, -40 °C | 0.082 | 9.04 | 2.52, 0.02, 2.48 | 5.0 | 0.14 | 0.001 |
| ff, 0.665 V, 125 °C | 0.00002 | 3.76 | 2.91, 0.13, 2.66 | 5.6 | 1.96 | 0.020 |
| ss, rscale and cscale 0.8 | 0.00009 | 4.55 | 2.92, 0.54, 4.01 | 6.9 | 0.63 | 0.006 |
| ff, rscale and cscale 1.2 | 0.013 | 7.17 | 2.69, 0.23, 3.15 | 5.8 | 0.45 | 0.003 |

The step error is the relative difference of high minus low from 0.1 V. About 5% of it is the supply scaling of the ladder, which the pump trim budget already counts. Doubling cwire at ss moved no figure by more than 0.1%.

Note that the leakage grows away from mid, because one side of each gate then has less reverse gate bias. In a separate run at ss with vctrl and C1 at 0.2 V and 0.465 V, the edges of the control window, it was 5.7 and 6.3 nA, a static phase offset near 1.2 ps. The release step is 0.2 to 1.3 mV over all runs above. Most of it comes from the footer turning off one inverter delay before the header, which pulls the taps toward vdd while the p-side gates still conduct.
