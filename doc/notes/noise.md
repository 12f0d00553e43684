# Noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. So the random jitter here is an estimate that we build from simulated sensitivities and device noise. It is never the jitter of a noiseless transient. `model/noise_budget.py` takes each source through its own transfer of the linear loop (`model/linear_loop.py`), sums the output phase noise L(f) and integrates it from 1 to 100 MHz as sqrt(2 ∫ L df) / (2π · 4 GHz). The model bench calls `estimate()` at tt and prints the result as jitter_ps. The same call writes the table `phase_noise.csv` into its folder, and `python3 -m model.noise_budget plot CSV PNG` redraws the plot from that table.

The kit's model cards set no flicker parameters, so every flicker figure below comes from the BSIM-CMG defaults. Near full gate drive a ring pull-down device reaches its 1/f corner near 13 MHz with those defaults.

## Sources

| Source | Where its noise comes from | Transfer to the output |
|---|---|---|
| Ring | impulse sensitivity from charge kicks, device noise from .noise at 24 bias points of the cycle | 1 - H |
| Pump | .noise of bias, cp and cp_amp with both switches on, weighted by the on-time | N H, through 2π / Icp |
| Bias | the bias devices' share of the same run | N H, through 2π / Icp |
| Filter resistor | 4kTR onto vctrl through C2 against R + C1 + C2, then Kvco / f | 1 - H |
| Reference path, PFD, divider | a hand estimate of thermal edge jitter, not simulated | N H |

**Ring.** One transient of the loaded ring (ring, first divider stage and out_buffer into 50 fF) at the band and lock voltage carries 48 kicks, each a triangular current pulse of 2 ps at a different phase of a different cycle, four cycles apart. 42 kicks of 2 fC cover six phases on each of the seven nodes. Six more repeat some of them at 4 fC, to check that the phase shift stays linear in the charge. The phase shift of each kick comes from a least-squares fit of all 14 edge kinds (each node, rising and falling), with one period and one phase for each window between kicks. Edges less than two cycles after a kick are left out. The nodes are alike, so we pool the samples by their phase after their own node's rising edge into one sensitivity Γ(x) in rad/C. The device noise comes from the bare ring (the divider's dynamic nodes have no operating point, and the loads touch the taps only through gates) with all seven nodes forced by sources to their voltages at 24 instants of one settled cycle. Each run reads the noise current of one node through a 1 Ω current-controlled meter, split into each device's flicker part and the white rest at 4 GHz. The noise runs use the sparse solver, because KLU gives wrong .noise results. We combine them as in the impulse sensitivity theory of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", its section on phase noise from white, 1/f and cyclostationary sources). The white noise adds over nodes as mean(Γ² S) / 2Δω². The flicker of each device adds as mean(Γ √S)² / 2Δω², which treats it as one slow source whose level follows the bias point.

**Pump and bias.** A short transient of two ref_rx cells, the PFD, the lock window and the pump with identical edges at both PFD pins and vctrl held at the lock voltage gives the up and dn pulse widths in lock. Their mean over the reference period is the share of time that the pump's noise reaches vctrl. The rest of the time the sources steer into dummy. We weight the white part by that share, which is exact for a 0/1 window, and the flicker part by its square, which holds for noise far slower than the reference. The bias noise reaches vctrl only through the pump currents, so it takes the same weights.

**Reference path, PFD and divider.** We did not simulate these. Each logic stage that an edge passes adds 2γkTC / I² of timing variance, and we take 22 stages (ref_rx 2, div_rx 2, the PFD 3 a side, the TSPC stages 3 each), C = 1.5 fF, I = 50 µA and γ = 1.5, which are pessimistic for these cells. That gives 0.40 ps rms for a comparison, sampled once a reference period. Logic flicker is left out. By the same arithmetic it adds less than 2% at 1 MHz offset.

## Result at tt

We ran `estimate()` from a scratch driver with the tt header and the cell netlists that signoff hands a bench, at band 14, pump code 21 and 0.3571 V, with the loop at 7.61 GHz/V, 21 µA, 2.5 kΩ, 70 pF and 4.4 pF (6.03 MHz bandwidth, 60.0° phase margin). The runs took 370 s of ngspice CPU time. This was the schematic, and the model bench has not yet run it under signoff.

| Source | Jitter, 1 to 100 MHz (ps rms) |
|---|---|
| Ring, through 1 - H | 0.74 |
| Pump | 0.28 |
| Bias | 0.01 |
| Filter resistor | 1.23 |
| Reference path, PFD, divider (hand estimate) | 0.10 |
| Total | 1.46 |

The specification's limit is 4 ps, so the estimate leaves a factor of 2.7. The free-running ring gives -96.2 dBc/Hz white and -95.7 dBc/Hz flicker at 1 MHz, -92.9 dBc/Hz in all. That is a figure of merit near -159 dB at the 3.5 mW that the ring bench reads at this band. The pooled sensitivity has an rms of 0.0038 rad/fC and a mean of -0.0002 rad/fC. The 4 fC kicks moved the phase 1.02 times as far as twice a 2 fC kick, and the edge fit leaves 4 fs rms. The pump's pulses are 50.3 ps (up) and 50.8 ps (dn) wide, which is 1.3% of the period.

The filter resistor dominates. Above the filter zero its noise reaches the output like a pump current noise of 4kT/R, so it falls as the square root of the pump current when the filter is scaled with it. Scaling once more for twice the current (half the resistor, twice both capacitors) would take it to about 0.87 ps. Because the ring comes second and goes through 1 - H, it moves mainly with the bandwidth and with its own power or figure of merit (3 dB of figure of merit is 0.74 to about 0.52 ps).

The estimate leaves out supply and substrate noise, the output buffer's own jitter, which the loop does not filter, and the noise of the divider and buffer loads on the ring taps.

## Problems met

A kick close to an edge can push its node back across vdd/2, so that node crossed twice and a strict count of its edges failed. Cycles are now counted by rounding the time since the first edge to whole periods, and the doubled crossing falls in the two cycles after the kick that the fit leaves out.

The first linearity check compared each 4 fC kick with the 2 fC kick of the same node and nominal phase and read 0.55. The ring runs at 249.9 ps and not at the nominal 250 ps, so after some 200 cycles the repeats landed 0.1 of a period away from their partners. Each repeat is now compared with the pooled sensitivity at its own measured phase, which gives 1.02.

The first kick run used a 0.25 ps step and cost 625 s of CPU. A 1 ps step gives the same sensitivity rms within 0.3% with a 4 fs edge-fit residual, and costs about 100 s.
