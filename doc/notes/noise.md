# Noise budget

ngspice has no periodic noise analysis, and its devices make no noise in a transient unless sources are added. So the random jitter here is an estimate, built in two ways from simulated sensitivities and device noise. The first, the noise budget, is the one that the jitter row holds. `model/noise_budget.py` takes each source through its own transfer of the linear loop (`model/linear_loop.py`), sums the output phase noise L(f) and integrates it from 1 to 100 MHz as sqrt(2 ∫ L df) / (2π · 4 GHz). The model bench calls `estimate()` at tt and prints the result as jitter_ps with each source's part. The same call writes the table `phase_noise.csv` into its folder, and `python3 -m model.noise_budget plot CSV PNG` redraws the plot from that table. The second method replaces the ring's impulse-sensitivity estimate by a seeded transient-noise run of the ring (below), and the model bench prints the jitter with the ring's white part taken from it as jitter_transient_ps.

The kit's model cards set no flicker parameters, so every flicker figure below comes from the BSIM-CMG defaults. Near full gate drive a ring pull-down device reaches its 1/f corner near 13 MHz with those defaults.

## Sources

| Source | Where its noise comes from | Method | Transfer to the output |
|---|---|---|---|
| Ring | impulse sensitivity from charge kicks, device noise from .noise at 24 bias points of the cycle | simulated (schematic), checked by a transient-noise run | 1 - H |
| Pump | .noise of bias, cp and cp_amp with both switches on, weighted by the on-time | simulated (schematic) | N H, through 2π / Icp |
| Bias | the bias devices' share of the same run | simulated (schematic) | N H, through 2π / Icp |
| Filter resistor | 4kTR onto vctrl through C2 against R + C1 + C2, then Kvco / f | computed by the linear loop from the simulated Kvco and pump current | 1 - H |
| Reference path, PFD, divider | thermal edge jitter of 22 logic stages | estimated by hand, not simulated | N H |

Every transfer is computed by the linear loop from the band, code, lock voltage and pump current that the model bench simulates at the corner.

**Ring.** One transient of the loaded ring (ring, the divider's clock buffer and first stage, and out_buffer into 50 fF) at the band and lock voltage, at a 1.5 ps step, carries 60 kicks, each a triangular current pulse of 2 ps at a different phase of a different cycle, three cycles apart. 42 kicks of 1 fC cover six phases on each of the seven nodes. Six of them are repeated at 2 fC, each between two more 1 fC kicks of its own node and phase, to check that the phase shift stays linear in the charge (Kick linearity at doubled wire loads). The phase shift of each kick comes from a least-squares fit of all 14 edge kinds (each node, rising and falling), with one period, one phase for each window between kicks, and for each kind an offset on alternate cycles, which the divider causes. Edges less than two cycles after a kick are left out. The nodes are alike, so we pool the samples by their phase after their own node's rising edge into one sensitivity Γ(x) in rad/C. The device noise comes from the bare ring (the divider's dynamic nodes have no operating point, and the loads touch the taps only through gates) with all seven nodes forced by sources to their voltages at 24 instants of one settled cycle. One .noise run a bias point reads the sum of the seven node currents through a chain of 1 Ω current-controlled meters, and each device's own part of that sum. A device's channel noise can only reach the node that its stage or bank drives, because every other node is held, so a node's noise is the sum of its own devices' parts, split into their flicker parts and the white rest at 4 GHz. The other devices reach a held node only through gate noise, about 3 × 10⁻⁵ of its level. The noise runs use the sparse solver, because KLU gives wrong .noise results, and give direct Newton 1000 iterations for the operating point (Problems met). We combine them as in the impulse sensitivity theory of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", its section on phase noise from white, 1/f and cyclostationary sources). The white noise adds over nodes as mean(Γ² S) / 2Δω². The flicker of each device adds as mean(Γ √S)² / 2Δω², which treats it as one slow source whose level follows the bias point.

**Pump and bias.** A short transient of two ref_rx cells, the PFD, the lock window and the pump with identical edges at both PFD pins and vctrl held at the lock voltage gives the up and dn pulse widths in lock. Their mean over the reference period is the share of time that the pump's noise reaches vctrl. The rest of the time the sources steer into dummy. We weight the white part by that share, which is exact for a 0/1 window, and the flicker part by its square, which holds for noise far slower than the reference. The bias noise reaches vctrl only through the pump currents, so it takes the same weights.

**Reference path, PFD and divider.** We did not simulate these. Each logic stage that an edge passes adds 2γkTC / I² of timing variance, and we take 24 stages (ref_rx 2, div_rx 2, the PFD 3 a side, the divider's clock buffer 2, the TSPC stages 3 each), C = 1.5 fF, I = 50 µA and γ = 1.5, which are pessimistic for these cells. That gives 0.42 ps rms for a comparison, sampled once a reference period. Logic flicker is left out. By the same arithmetic it adds less than 2% at 1 MHz offset.

## Result at tt

These figures come from the model bench at tt in the clean-clone CI run of commit 8cf283f (`signoff run signoff/pll.toml`), on the schematic netlists. The logic chose band 14 and pump code 22, and the loop locked at 0.3573 V. The linear loop there has 7.74 GHz/V, 25.1 µA and the present filter of 2.2 kΩ, 70 pF and 3 pF, which gives 6.31 MHz of bandwidth and 63.7° of phase margin. The noise budget took 225 s of CPU and the transient-noise check 174 s. The cheaper decks of Simulation cost give the same figures within 0.1% (the noise ratio 1.1406 and jitter_transient_ps 1.367) for 77 s and 118 s, in a run of the bench alone, not yet in a CI run.

| Source | Method | Jitter, 1 to 100 MHz (ps rms) |
|---|---|---|
| Ring, through 1 - H | impulse sensitivity and .noise | 0.68 |
| Pump | .noise | 0.23 |
| Bias | .noise | 0.001 |
| Filter resistor | linear loop | 1.14 |
| Reference path, PFD, divider | hand estimate | 0.10 |
| Total (jitter_ps) | | 1.35 |
| Total with the ring's white part from the transient-noise run (jitter_transient_ps) | | 1.37 |

Both totals are estimates. The specification's limit is 4 ps, so the first leaves a factor of 3.0. The free-running ring gives -96.2 dBc/Hz white and -95.7 dBc/Hz flicker at 1 MHz, -92.9 dBc/Hz in all, and 1.09 ps from 1 to 100 MHz on its own. At the 3.40 mW that the ring bench of the same run reads at this band, that is a figure of merit of -159.7 dB, and -163.0 dB for the white part alone, 2.2 dB from the ideal ring's floor of -165.2 dB. The pooled sensitivity has an rms of 0.0038 rad/fC and a mean of -0.00017 rad/fC (-0.00010 rad/fC since the edge fit takes out the divider's alternation, Kick linearity at doubled wire loads). The pump's pulses are 51.5 ps wide on average, 1.3% of the reference period.

The filter resistor dominates. Above the filter zero its noise reaches the output like a pump current noise of 4kT/R, so it falls as the square root of the pump current when the filter is scaled with it. Scaling once more for twice the current (half the resistor, twice both capacitors) would take it to about 0.81 ps. Because the ring comes second and goes through 1 - H, it moves mainly with the bandwidth and with its own power or figure of merit. The transient-noise run reads the ring's white level 1.14 times the estimate's (0.57 dB), which moves the total from 1.35 to 1.37 ps.

The estimate leaves out supply and substrate noise, the output buffer's own jitter, which the loop does not filter, and the noise of the divider and buffer loads on the ring taps.

## Problems met

A kick close to an edge can push its node back across vdd/2, so that node crossed twice and a strict count of its edges failed. Cycles are now counted by rounding the time since the first edge to whole periods, and the doubled crossing falls in the two cycles after the kick that the fit leaves out.

The first linearity check compared each 4 fC kick with the 2 fC kick of the same node and nominal phase and read 0.55. The ring runs at 249.9 ps and not at the nominal 250 ps, so after some 200 cycles the repeats landed 0.1 of a period away from their partners. Each repeat was then compared with the pooled sensitivity at its own measured phase, which gave 1.02, until the wire loads were doubled (below).

The first kick run used a 0.25 ps step and cost 625 s of CPU. A 1 ps step gives the same sensitivity rms within 0.3% with a 4 fs edge-fit residual, and costs about 100 s. A 1.5 ps step (Simulation cost) keeps the rms within 0.01% and the residual at 4.1 fs. A 2 ps step kept the rms within 0.03% too, but moved single samples by up to 1.7% of the largest, and the linearity check read 0.93 against 1.02, too close to its limit of 0.9.

With every wire load doubled, the noise budget stopped on its own linearity check, which read 0.893 against its limit of 0.9. Three things added up. The divider's alternation reached every window's phase through the parity mix of its edges, the pooled curve that the repeats were held against mixes nodes that differ on its steep parts, and at 2 fC the shift is no longer linear there. The edge fit now takes out the alternation, each repeat is held against its own node's kicks on either side of it, and the kicks are 1 fC (Kick linearity at doubled wire loads).

The operating points of the ring noise runs did not converge. The cap nodes behind the open band switches float but for leakage, so direct Newton needs some 700 iterations there, against its default limit of 100. Gmin and source stepping then failed in 77 of the 168 runs at tt, and ngspice fell back on its transient op, which found a point each time and printed only warnings and notes, so the runs passed. Those ops also took most of the 100 s of the ring noise deck. The deck now sets itl1 to 1000, and every point converges by direct Newton or dynamic gmin stepping. The node noise moved by 0.08% at most and the ring's white part by 0.03%. The transient-noise check's own device bias deck showed the same fallback in 8 to 12 of its 24 points, and a larger itl1 saved no time there. That deck has gone, and the check takes its terminal voltages from the ring noise run's operating points. The cap nodes behind the open switches can sit 70 mV from where that deck put them, on devices that carry almost no noise.

## Transient-noise check of the ring

The ring's estimate combines the impulse sensitivity with device noise, and its white part lands close to the ideal ring's floor. So we check it with a second method that makes no use of the sensitivity. A transient of the same loaded ring as the kick run (ring, first divider stage and out_buffer into 50 fF, at the band and control voltage of the lock point) carries a noise current on every device of the seven ffnsd_stage and seven band_bank instances, 63 in all. The divider, out_buffer and load carry none, because the estimate leaves their noise out as well, and the capacitors are noiseless. `model/noise_transient.py` holds the method. The model bench runs a short white-only version at tt after the noise budget, and `make noise-transient` runs a long one with flicker outside CI.

**Device noise.** The estimate's ring noise run solves the bare ring forced to each of the 24 bias points and writes the whole operating point, which gives every device's four terminal voltages. Then each device is placed alone, 24 times, with its terminals forced to those voltages, and .noise reads the drain current noise of all 1512 copies through a chain of 1 Ω meters, at 100 kHz and 1 MHz in one sweep and at the two points of the estimate's sweep on either side of 4 GHz in another. The white level is the device's noise at 4 GHz less its 1overf part, and the flicker level is the 1overf part times the frequency at 1 MHz. The run checks that the flicker falls as 1/f there within 5%.

**Following the bias.** The noise is cyclostationary, so each source must follow its device through the cycle. For every device we fit the log of each level as a sum of two piecewise-linear parts, one in the gate drive and one in the drain-source voltage, to its own 24 points by weighted least squares with a light penalty on curvature. We did not use a level in |Id| alone, because some devices are noisiest when they carry no current. The foot device (nfv) sits at a fixed gate voltage and its white noise is largest in triode at a few microvolts of drain voltage, and the band switches carry no DC current at all. A fit made along one path through the cycle says nothing away from it, so both voltages are held inside the ranges that the device's points span, and the level below 1.5 times its largest point. The worst fit errors, over the points above 5% of a device's largest level and the devices above 5% of the largest of all, are 2.2% white (xs2.nmp) and 9.7% flicker (xs2.nfv).

**Sources.** Each device's copy of its cell has a behavioural current source in parallel with the channel whose value is exp(fit / 2) times a unit sequence. The white sequence is a Gaussian sequence from numpy, seeded with the run's seed and the device's index, at 1 ps samples. Its one-sided density is 2σ²TS below 1/(2TS), so we scale it by sqrt(S / 2TS). Linear interpolation between the samples lowers the density by 3% at 40 GHz. The flicker sequence is Gaussian noise shaped to a 1/f density in frequency, at 100 ps samples, with bins from the inverse of its own length up to 5 GHz. XSPICE file sources play both, because a pwl or trrandom source puts a breakpoint at every sample. Two runs at the same seed give identical edges.

**Measurement.** We take the rising vdd/2 crossings of tap_div, interpolated between time points, after ten cycles of settling. The divider loads that node differently on alternate cycles, so in a noiseless run single periods alternate by 35 fs. Jitter is therefore read across two cycles. For white FM the variance across two cycles is 2cT, and L(f) = f0² c / f². A run of the same deck with the white sequences at zero gives the solver's own jitter, which is taken out of the variance. It leaves out the noise current sources, which are zero there, and keeps the file sources, so it takes the same time points. For the flicker part the long run fits the variance across lags of 2 to N/8 cycles as a times the estimate's white shape plus b times its flicker shape. The flicker shape sums the sources' own 1/f bins, since they hold no noise below their lowest bin. The long run also takes a periodogram of the phase where the record holds at least two bins within 30% of an offset.

### Results at tt

Every run uses band 14 and the schematic netlists. The short run is the model bench's own in the clean-clone CI run of commit 8cf283f, at its calibrated 0.3573 V. The long run is `make noise-transient BAND=14 VCTRL=0.3573` on commit e98cc8a, at its defaults of four seeds (11 to 14) of 2000 cycles with white and flicker noise. Two earlier records of 800 cycles each (`NOISE_CYCLES=800` at seeds 11 and 12, on commits 6f0a2b7 and 1c1557d) are given beside them. The long runs shared the machine with other runs at a load of 5 to 25 on its 8 cores, so their CPU times are those of a loaded machine.

| Figure | Short, CI run | Long, 4 × 2000 cycles | 800 cycles, seed 11 | 800 cycles, seed 12 |
|---|---|---|---|---|
| Noise | white | white and flicker | white and flicker | white and flicker |
| Jitter across two cycles, as one period (fs rms) | 65.1 | 68.8 | 71.3 | 68.5 |
| Solver floor, same deck without noise (fs rms) | 0.060 | 0.065 | 0.065 | 0.065 |
| Transient L(1 MHz) across two cycles, as white FM (dBc/Hz) | -95.66 | -95.18 | -94.86 | -95.21 |
| Estimate white L(1 MHz) (dBc/Hz) | -96.23 | -96.23 | -96.23 | -96.23 |
| Ratio of L(f) across two cycles to the estimate's white | 1.14 | 1.27 | 1.37 | 1.26 |
| White share from the fit over lags | | 1.13 | 1.14 | 1.02 |
| Flicker share from the fit over lags (spread over seeds) | | 1.01 (1.46) | 9.3 | 0.56 |
| Periodogram at 10 MHz, against the estimate's total (dBc/Hz) | | -116.3 against -115.8 (3 bins) | | |
| CPU (s) | 174 | 6,857 | 918 | 861 |
| Wall (s) | | 2,558 | 1,295 | 865 |

The long run's CPU splits into the estimate's kick and noise runs (146 s), the device bias and noise runs (26 s), the floor (80 s) and the four records (6,329 s).

The white parts follow 1/f² in both methods, so the ratio is the same at 1, 3 and 10 MHz. The floor is below 10⁻⁶ of the variance and changes nothing.

The two methods agree in the white part. The white-only short run reads 1.14 times the estimate, and the fits over lags of the long records give 1.13 over four seeds, and 1.14 and 1.02 for the two short records. Each figure from 200 to 2000 cycles has a statistical spread of 4 to 14% rms, so we take the white part of the estimate as right within 1 dB, and about 0.5 dB optimistic. Across two cycles the records with flicker read 1.27, against 1.14 for the white-only run, and the fit over lags puts their white part at 1.13.

The flicker part is not resolved. The four long records give 1.01 times the estimate's flicker, but with a spread of 1.46 from seed to seed, and the two short records gave 9.3 and 0.56. The estimate's flicker adds about a tenth of the white part's variance at a lag of 100 cycles and grows with the lag, where records of a few thousand cycles hold few independent windows, so they cannot separate the two. The periodogram supports 10 MHz only, where the long run's -116.3 dBc/Hz lies 0.6 dB under the estimate's total of white and flicker. Its bins are 2 MHz apart in a 500 ns record, so 1 MHz needs about 4 µs (16,000 cycles) a seed to hold two bins within 30%.

If the flicker part does disagree, the estimate's fragile point is where we would look first. Flicker reaches the phase through the mean of the sensitivity weighted by the device's modulated noise, which is a small difference of large positive and negative areas (the pooled sensitivity has a mean of -0.00010 against an rms of 0.0038 rad/fC, and it read -0.00017 before the edge fit took out the divider's alternation). A small error in its shape or in its phase against the bias points moves the flicker part a lot and the white part hardly at all. Through 1 - H of the present loop (2.2 kΩ, 70 pF, 3 pF, 6.3 MHz) the ring gives 0.68 ps, and a flicker part 9.3 times the estimate's, the worst of the records, with the white part 1.14 times would give 1.16 ps and a total near 1.6 ps, against the 4 ps limit.

The two methods share the device noise and the bias points, so this check covers the impulse-sensitivity arithmetic and the folding of cyclostationary noise into phase, and not the noise models. That the white part lies close to the ideal ring's floor must come from what both methods share. Those are the BSIM-CMG noise of these devices at these points (the kit's cards set no flicker parameters at all) and the loads' noise, which neither method carries.

### Model bench row

The model bench prints model.noise_ratio, the mean over 1, 3 and 10 MHz of the short run's white L(f) against the estimate's white part, and the row noise_transient_ratio holds it between 0.5 and 2 at tt. With 200 cycles the variance across two cycles comes from about 100 independent intervals, so its statistical spread is near 14% rms, and the floor adds less than 10⁻⁶. A ratio outside 0.5 to 2 is therefore more than three standard deviations from agreement, and it would mean that the estimate or the transient is off by about 3 dB in the white part. The row is at tt alone, like the jitter row, because the noise budget runs there alone. The CI run above meets it at 1.14.

### Problems met in the transient run

ngspice extends a pwl() function of a behavioural source beyond its end points along its end segments. The first tables of noise against bias used hat functions in the gate drive with no flat ends, so they went negative away from their own knot and every source read zero after the max(…, 0). The fits now clamp both inputs inside the range of their own points before pwl() sees them.

trrandom sources put a breakpoint at every sample, and ngspice cuts its step after each one, which made a run 4.5 times as long. The sequences are now written from numpy and played by XSPICE file sources, which set no breakpoints.

BSIM-CMG gives no channel noise at exactly 0 V across the device, while at a microvolt it gives 4kT times the channel conductance. The band switches at the forced bias points sit at a few microvolts, so they carry their noise in both methods, but a grid of bias that starts at 0 V would leave them silent.

The first fits in the two voltages were free away from the device's own points and reached 10⁴³ times the device's largest level at the initial condition, which stopped the run on its first step. The inputs are now held inside the ranges that the points span, and the level below 1.5 times the largest point.

A noiseless run showed single periods of tap_div alternating by 35 fs, which the divider causes. Jitter read from single periods would count it as noise, so it is read across two cycles.

## Simulation cost

The noise budget and the short transient-noise check run in the model bench at tt alone, and in the clean-clone CI run of commit 8cf283f they took 225 s and 174 s of its 673 s of CPU. Every change below keeps the 48 kicks, the 24 bias points, the 63 noisy devices, the 200 cycles at seed 1 and the floor's 30 cycles. The decks give the same figures within the tolerances of the second table, and `tests/test_noise_budget.py` and `tests/test_noise_transient.py` run the changed decks of the ring noise, the device noise, the floor and the held nets against the ones they replace.

| Deck | Change | CPU before, after (s) |
|---|---|---|
| Ring noise | one .noise run a bias point through the meter chain instead of one a node, direct Newton to 1000 iterations, and the whole operating point written at each point | 91, 16 |
| Device bias of the transient check | taken from the ring noise run's operating points | 13.5, 0 |
| Pump on-time | chgtol of 1e-18 C and a 50 ps largest step, from 1 ps throughout (1,039 time points against 11,048) | about 60, 12 |
| Ring kicks | 1.5 ps step, from 1 ps | about 60, 40 |
| Device noise | 100 kHz and 1 MHz, and the two points around 4 GHz, instead of the whole sweep, and every vector written at once | 9.1, 4.1 |
| Floor | the noise current sources, zero there, left out (the same 10,518 time points) | 23, 12 |
| White record | rails, control and band written as numbers in the source expressions | 103, 96 |
| Noise sequences | written in one format operation, the same text | 6.5, 3 (Python) |

The CPU of each deck is that of a run of the bench's deck alone on this machine beside the team's other runs, at a load of 9 to 13 on its 8 cores, except the before figures of the on-time and kick decks, which are their wall times in the bench run. The ring noise deck took 91 s before, 8 s as a chain and 16 s with the operating points written.

| Figure at tt | Tolerance | Before | After |
|---|---|---|---|
| jitter_ps | 1% | 1.34898 | 1.34893 |
| jitter_ring_ps, jitter_pump_ps, jitter_bias_ps | 1% | 0.67601, 0.225721, 0.000923419 | 0.67594, 0.225636, 0.00092307 |
| jitter_resistor_ps, jitter_reference_ps | unchanged | 1.14082, 0.100329 | 1.14082, 0.100329 |
| ring_free_white_1mhz_dbc, ring_free_flicker_1mhz_dbc | 0.05 dB | -96.2281, -95.6606 | -96.2293, -95.6604 |
| ring_free_jitter_ps | 1% | 1.08543 | 1.08534 |
| isf_rms_rad_per_fc, isf_mean_rad_per_fc | 0.5%, 1% | 0.00384627, -0.000174099 | 0.0038461, -0.000174404 |
| pump_on_time_ps | 0.2 ps | 51.4612 | 51.4224 |
| noise_jitter_fs, noise_floor_fs | 1%, 5% | 65.0669, 0.0599564 | 65.086, 0.059962 |
| noise_ratio | 1% | 1.1396 | 1.14058 |
| jitter_transient_ps | 1% | 1.36726 | 1.36733 |

Before is `signoff sim signoff/pll.toml model --corner tt --out build/base_tt` at commit 56fdbf4, whose decks are those of 8cf283f, and its figures round to those of the CI run of 8cf283f. After is the same command at commit 9573054 (`--out build/final3_tt`), on the schematic netlists, and commit da60f9e, with the same decks, printed the same figures. The noise budget took 230.8 s before and 77.3 s after (71.1 s at da60f9e), and the transient-noise check 158.1 s and 118.4 s (114.1 s), 193 to 204 s less in all.

Not run after these changes: a CI run, the model bench under the planted fault, and the long run of `make noise-transient`, whose bench now takes its device bias from the ring noise run in the same way.

The white record is the same sequence at the same time points, so the noise ratio moves only through the device fits. Those follow the bias points of the 1.5 ps kick run and the operating points of the ring noise run, whose cap nodes behind open switches can sit some 70 mV from those of the old device bias deck, on devices that carry almost no noise. The kick step moves the pooled sensitivity's mean by 0.18%, and the flicker part that it sets by less than 0.01%.

## Kick linearity at doubled wire loads

With every local net at 0.30 fF (`signoff sim signoff/pll.toml model --corner tt --at cwire=0.30e-15 --out build/m_wire_tt`, commit 3c8d048, schematic) the noise budget stopped with no figure, because a repeat of 4 fC moved the phase 0.893 times as far as twice the pooled 2 fC sensitivity at its phase. The limit is 0.9, and a ratio outside 0.9 to 1.1 stops the budget. At the normal loads the same commit read 1.023 (`--out build/m_tt`), but only because the repeat that failed at 0.30 fF fell just below the check's threshold of 0.2 of the largest sample there and read 0.906 uncounted. The repeat sits on the steep side of the sensitivity, 0.06 to 0.09 of a period after its node's rising edge (node n2), and the period's drift decides which side of the threshold it lands on.

We found three causes, and the time step is none of them (with a 1 ps step the same repeat read 0.855).

- The divider loads tap_div differently on alternate cycles, and each edge kind's crossings differ by up to 18 fs between alternate cycles. With one phase a window of one or two cycles of edges, the parity mix of each window reached its shift, and single kicks moved by up to 7.8 fs (5.4 fs rms) of shifts near 100 fs. The fit's residual was 3.9 to 4.1 fs and is 1.3 fs with the alternation taken out. It also made the sensitivity's mean depend on where the fit starts. On the kick run of the tt bench at 3c8d048, skipping 1.5, 2, 2.5 and 3 cycles after each kick gave a mean of -0.000145, -0.000175, -0.000102 and -0.000014 rad/fC, and with the alternation taken out -0.000106, -0.000110, -0.000115 and -0.000113. The rms moved by under 0.1% either way.
- The repeat was held against the pooled curve, whose neighbouring samples come from other nodes. On the steep side the n2 repeat's own neighbours lie up to 6% below the pooled curve, at every charge.
- On the steep side the shift is not linear at 2 fC. Held against its own node's kicks on either side, the n2 repeat read 0.960, 0.924 and 0.883 with kicks of 1, 2 and 4 fC (repeats of 2, 4 and 8 fC) at 0.30 fF, a shortfall roughly in proportion to the charge. The other repeats read within 2.5% of 1 at every charge.

The kick run now has these changes:

- The edge fit gives each of the 14 edge kinds its own offset on alternate cycles. A kind whose kept edges fall on one parity only, or whose edges repeat at another spacing than the other kinds, fails the run.
- Each repeat sits between two single kicks of its own node and phase, one each side, which stay out of the pooled sensitivity. The check interpolates the two to the repeat's measured phase, up to 0.004 of a period away, and holds the repeat against that. Partners more than 0.012 of a period from the repeat fail the run. The threshold, the limit of 0.9 and the failure are as before.
- The kicks are 1 fC and the repeats 2 fC. A kick at the threshold moves the phase by about 50 fs against the fit's 1.3 fs residual.
- The kicks are three cycles apart instead of four, and the fit still skips two cycles after each. With the alternation taken out, a kick's shift has settled a cycle after it. At four cycles apart the mean read -0.000091 to -0.000106 rad/fC for 1 to 3 cycles of skip and the rms stayed within 0.02%, so one cycle of settled edges a window is enough. The 12 partner kicks take 36 cycles, and the run is 192 cycles long instead of 204.

The step stays at 1.5 ps. The new kick run at 1 ps alone (at 0.15 fF, code of 7fbb720) read the rms 0.02% higher, the mean at -0.000113 against -0.000104 rad/fC and the check at 0.967 against 0.954, with a residual of 0.6 fs, for 129 s of CPU against about 55 s, though it ran while another sign-off run loaded the machine (a load of 9 to 11 on its 8 cores). So the mean carries some 10% of uncertainty, a fortieth of the rms.

The check's figure, with the figure of the n2 repeat on the steep side where the check does not count it:

| Kick run | 0.30 fF | 0.15 fF |
|---|---|---|
| Before (2 fC, four cycles apart, pooled curve, one phase a window) | 0.893 | 1.023 (n2 0.906) |
| The same run, alternation taken out | 0.906 | 1.020 (n2 0.883) |
| Partners, 2 fC, four cycles apart | 0.924 | 1.019 (n2 0.919) |
| Partners, 1 fC, four cycles apart | 1.008 (n2 0.960) | 1.014 (n2 0.948) |
| After (partners, 1 fC, three cycles apart) | 0.980 | 0.954 |

The first and last rows are the model bench's own runs at 3c8d048 and 7fbb720, on the schematic. The bench now prints kick_linearity. Before, it printed none, so the first row at 0.15 fF is the bench's kick run read by the code of 3c8d048, and at 0.30 fF it is the figure of the stopping message. The other rows come from the bench's kick deck run alone, by calling `measure_isf` with the row's constants and comparison on the code between 3c8d048 and fc7507f, at the same band (14) and lock voltage (0.35726 V at 0.15 fF, 0.35820 V at 0.30 fF). The second row is the first run's own data fitted again. After the change every one of the six repeats reads 0.954 to 1.019 at 0.15 fF and 0.980 to 1.015 at 0.30 fF, whether the check counts it or not. The lowest is the n2 repeat each time, at 1 fC the nonlinearity of the steep side.

### Figures at tt

Before is `signoff sim signoff/pll.toml model --corner tt --out build/m_tt` at commit 3c8d048, after is the same at commit 7fbb720 (`--out build/m_tt_after`), both on the schematic netlists. Commit fc7507f, which differs only in not printing kick_linearity, gave the same figures. Every figure of the blocks, the calibration, the linear loop and the seeds is unchanged to its last digit, and so are the pump, bias, resistor and reference parts and the transient-noise floor. The tolerances are those of Simulation cost.

| Figure at tt | Tolerance | Before | After |
|---|---|---|---|
| jitter_ps | 1% | 1.34892 | 1.3487 |
| jitter_ring_ps | 1% | 0.675932 | 0.675491 |
| ring_free_white_1mhz_dbc | 0.05 dB | -96.2293 | -96.2671 |
| ring_free_flicker_1mhz_dbc | 0.05 dB | -95.661 | -95.5556 |
| ring_free_jitter_ps | 1% | 1.08531 | 1.0872 |
| isf_rms_rad_per_fc | 0.5% | 0.0038461 | 0.00383481 |
| isf_mean_rad_per_fc | 1% | -0.00017466 | -0.00010377 |
| kick_linearity | | 1.023 | 0.954297 |
| noise_jitter_fs, noise_floor_fs | 1%, 5% | 65.0601, 0.060581 | 65.0619, 0.060581 |
| noise_ratio | 1% | 1.13968 | 1.14971 |
| jitter_transient_ps | 1% | 1.3672 | 1.36812 |

The sensitivity's mean moved by 41% and the ring's flicker level by 0.11 dB, outside their tolerances. The old mean was set in large part by the divider's alternation (above), and the new one agrees with the mean that the old run itself gives once the alternation is taken out (-0.000110 rad/fC). The flicker part follows the sensitivity weighted by each device's noise over the cycle, so it moves with the mean. The rms, the white level and every jitter figure stay inside their tolerances, and jitter_ps moves by 0.02%.

At 0.30 fF the same bench at 7fbb720 (`--out build/m_wire_tt`) read jitter_ps 1.37498, jitter_ring_ps 0.693883, jitter_pump_ps 0.244873, jitter_bias_ps 0.000940066, jitter_resistor_ps 1.1573, jitter_reference_ps 0.0974835, ring_free_white_1mhz_dbc -96.2773, ring_free_flicker_1mhz_dbc -95.5368, ring_free_jitter_ps 1.08728, isf_rms_rad_per_fc 0.00382998, isf_mean_rad_per_fc -0.0000903524, pump_on_time_ps 60.1265, noise_ratio 1.12011 and jitter_transient_ps 1.39096. Its figures up to the noise budget, but for the CPU, are those of the 3c8d048 run to the last digit. All are estimates, on the schematic.

### Cost

The kick deck of the tt bench took 59.5 and 56.0 s of CPU before and 54.5 and 52.4 s after, each pair run side by side on two cores of this machine with the cores swapped, so the change saves about 4 s. The larger edge fit adds no measurable time. The whole bench at tt took 621.5 s of CPU before and 578.1 and 630.8 s in the two runs after (noise budget 101.9, then 105.1 and 101.6 s). That spread is the machine's, since the unchanged ring sweep read 176.7, 157.7 and 180.2 s in the same runs. This machine ran the bench some 40% slower than the runs of Simulation cost.

The model bench at ss and ff with 0.30 fF (`signoff sim signoff/pll.toml model --corner ss --at cwire=0.30e-15 --out build/m_wire_ss`, and ff likewise, commit 7fbb720), which runs no noise budget, met every row that it holds.

Not run after this change: a CI run, the model bench under the planted fault, `make noise-transient` (whose bench uses the same kick run), and the wire-load study, which still holds the failed model run at 0.30 fF.
