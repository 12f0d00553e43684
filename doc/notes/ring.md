# Ring design notes

## A resistive band switch stops the ring

The first bank used two fins a unit for its switches. With code 16 the ring settled at its mid-rail
point (about 0.32 V on every node) and never oscillated, although a single stage had a gain near 17
there. The switch resistance in series with the large bank capacitor loads the node with a loss that,
at the frequency the ring would run, is larger than the stage transconductance can make up. Twelve
fins a unit brought the oscillation back at every code (these were prototype runs outside the
benches).

## The slower mode takes over at the bottom of the window

The stage first had its control footer under both Mn and Mf, as the plan drew it. At vctrl = 0.2 V the
starved pull-down left Mp in charge, and the ring ran in its second mode, in which node k+1 leads
node k by a seventh of a period (through the node k-3 devices alone), even when started in the
intended mode. The ring bench caught it as a node phase of 0.857 of a period instead of 0.571 at
code 0. We moved Mn's source to vss, so Mn is never starved, and the footer now starves Mf alone.
vctrl then sets how much the feed-forward path speeds the edge: at 0.2 V the ring runs at the NSD
ring's speed and at vdd - 0.2 V about 1.5 times faster. Every tuning point now shows the intended
phase, and a run started in the slow mode at code 0 ends in the intended one.

## The bank must span 3:1

With a first bank of a 185 fF fixed part and an 8.7 fF unit (about 2:1 at tt), the slow corner's
code 0 reached only 3.6 GHz and the fast corner's code 31 ran at 5.5 GHz in prototype runs. The corner spread of the ring at equal code is
about 2.9 between ss and ff, because the passive spread of the bank (cscale 1.2 against 0.8) adds to
the spread of the devices. A 9.5 fF unit with an 80 fF fixed part gives about 3:1 at tt, and the band
that the search picks then holds 4.0 GHz with more than 14% margin at all three corners. The step
between bands is up to 7% at the fast end, against the 5% that the plan aimed for, and the margin
rows absorb it.

## The slowest band ran 11% fast at the fast corner

With the 9.5 fF unit, code 31 at the fast corner still ran at 4.43 GHz at mid control (loop and buffer
benches, ff), so the loop had to pull vctrl far below mid to lock, and the band search had no band
near 4.0 GHz there. An 11 fF unit brings code 31 at ff to 4.10 GHz at mid while code 0 at ss stays
at 4.46 GHz (prototype runs of the loaded ring at those two points and at tt code 16, 3.67 GHz).

## Timing window of a tuning point

Each tuning point ran to 5 ns and was timed from 1.5 ns, about 1,450 s of CPU a corner for the ring
bench. From the wrdata files of the clean-clone CI run of commit 47e771d (96 points a corner, read
again in a scratch script), a window ending at 3.5 ns gives every frequency within 1.6e-5 of the
5 ns window, but at ss some of the slowest bands hold only two rising edges there. Each point now
runs to 3.5 ns, and those with fewer than three rising edges after 1.5 ns run again to 5 ns in one
more deck (pllsim/ring.py, sweep). The supply power is now taken over whole cycles, from the first to
the last rising edge. `signoff sim` of the ring bench at ss then gave band_margin_pct 13.606,
band_overlap_pct 36.724, speedup 1.3305 and mode_ok 1, against 13.606, 36.725, 1.3305 and 1 in that
CI run, with 8 of the 32 points at the low control voltage run again, for 1,080 s of CPU against
1,431 s.

## A stopped ring crashed the ring bench

With the planted fault that wires one stage's Mp and Mf to node k-2, the ring does not oscillate at
all (at tt, code 0 to 3 at 0.2 V and code 0 at mid, in a scratch copy with the patch applied). The
ring bench then ran every point twice, to the short and the long stop, and stopped with an exception
on the first point that had no edges, which the sign-off counts as a crash rather than a caught fault.
The bench now runs the slower-mode start at code 0 first. A ring that does not oscillate there, or
that ends in the wrong mode, reports mode_ok = 0 after that one point (19 s of CPU at tt) and leaves
the tuning figures out. A sweep point that does not oscillate, or runs in the wrong mode, does the
same after the sweeps. The figures of a working ring are unchanged, because each sweep is its own
deck.

## Speedup against the large-signal analysis

Our stage follows the FFNSD stage of "A Large-Signal Analysis of a Ring Oscillator with Feed-Forward
and Negative Skewed Delay". Its section 2 builds every edge from square-law segments driven by step
inputs. In the NSD stage the early pull-up fights Mn for the skew time tNSD, which is two stage delays
(section 2.2, equations 17 to 20), and in the FFNSD stage Mf also discharges the output early (section
2.3, equations 21 to 23). Section 2.4 adds the edges into the ring frequency (equations 29 and 30).
With Vth/VDD = 0.3 and one resistance for every device, equation 31 gives 0.45/NRC for the NSD ring
and 0.67/NRC for the FFNSD ring, a gain of 1.49. The conclusion gives gains of 1.32 (NSD) and 1.93
(FFNSD) over an inverter ring, 1.46 between the two, and 1.37 and 1.86 (1.36 between them) from the
paper's own simulation.

We evaluated the same analysis for our sizes with model/speedup_analysis.py. It reads the devices from
the stage schematic, runs one DC deck of the single devices at tt (0.7 V, 25 °C) and normalizes every
current to Mn's at full gate and drain voltage, so only the ratios below enter. The threshold is the
linear extrapolation at the gm peak with 50 mV on the drain. Mf and its footer enter as one device
that carries the stack's current with Mf's drain at vdd.

| Ratio | Value |
|---|---|
| Vth/VDD of Mn (nmos_lvt, 4 fins, 26 fingers) | 0.314 |
| Vth/VDD of Mp (pmos_lvt, 4 fins, 17 fingers) | 0.305 |
| Mp current over Mn current | 0.587 |

Equation 31 leaves tNSD open. Section 2.2 sets it to two stage delays, so the script solves tNSD = 2tP
for each ring. It gives the gain in two forms. The printed closed forms are equations 16, 20 and 23 as
written, with Mp's resistance for the rise and Mn and Mf in parallel for the fall after t = 0.
Equations 27 and 29 write the contention time constant Rnp for the rise, but only Mp conducts then.
The integrated form runs the same segments from the level reached at t = 0 through saturation and the
triode region, as equations 8 and 12 do from the rail. Before t = 0 Mf discharges the output alone.
The equation in section 2.3.1 keeps an Mp term there, but Mp shares Mf's gate and is off, as the text
of that section says.

| vctrl (V) | Mf stack over Mn | Printed closed forms | Segments integrated | Ring bench, code 16 |
|---|---|---|---|---|
| 0.2 | 0.006 | 1.15 | 1.01 | 0.997 |
| 0.35 | 0.186 | 1.31 | 1.23 | 1.3055 |
| 0.5 | 0.457 | 1.52 | 1.48 | 1.475 |

The measured column is the clean-clone CI run of commit 57601f5 at tt, on the schematic. The 0.35 V
row is the bench's speedup. The other two rows are that run's code 16 frequencies at 0.2 V and 0.5 V
from its tuning table over its NSD ring at 2.811 GHz, which does not depend on vctrl because the NSD
stage's footer drives nothing.

The ring bench's speedup at code 16 and mid control (schematic, make wire-study and make crossings at
commit 866e02c) holds near 1.3 with doubled wire loads and at three of the four crossings, and falls
to 1.21 in the cold crossing:

| Case | Speedup |
|---|---|
| tt, ss, ff at 0.15 fF (CI run of 57601f5; ss and ff printed, the row holds at tt) | 1.3056, 1.3305, 1.3044 |
| tt, ss, ff at 0.30 fF | 1.3057, 1.3305, 1.3045 |
| ss at 0.665 V and -40 °C (cold) | 1.2051 |
| ff at 0.665 V and 125 °C (hot) | 1.3425 |
| ss with rscale and cscale at 0.8 (passive_low) | 1.3211 |
| ff with rscale and cscale at 1.2 (passive_high) | 1.3163 |

The wire loads move it by less than 0.001, because the extra 0.15 fF a node is small next to the bank
and both rings carry it. The cold crossing fits the analysis above. Mid control is 0.33 V there while
the slow devices at -40 °C have their highest thresholds, so we expect the footer to give Mf a smaller
share of Mn's drive, as it does nearer the starved end of the window at tt. This was not checked with
a DC deck at that crossing. The row is a stretch row held at
tt, so the cold figure gates nothing, and the band margin there is 17.4%.

The paper's 1.49 does not apply to our stage. It takes Mf as strong as Mn and Mp with no footer, while
our footer holds Mf to 0.19 of Mn at mid control and 0.46 at the top of the window. Equation 31 also
rests on pre-charge levels that the paper does not give. Solved with tNSD = 2tP for the paper's own
ratios, the segments give 1.91 (1.98 in the printed forms).

The printed closed forms agree with the bench at mid control only by chance. Equation 23 starts the
feed-forward fall in the triode region and so drops the saturated part that equation 16 keeps for the
NSD ring. The printed forms therefore credit the FFNSD ring with 15% at 0.2 V, where Mf carries almost
no current and the ring measures 0.997. We take the integrated form as the analysis' prediction. It
matches the bench at both ends of the window (1.01 starved, 1.48 at vdd - 0.2 V) and falls short at
mid control (1.23 against 1.31). Note that both forms include the slower rise of the faster ring,
whose shorter skew leaves less time for the pre-charge.

These assumptions of the analysis do not hold for our FinFET stage:

- Step inputs. In the ring node k-1 rises over much of a stage delay, so Mn turns on gradually while
  Mf's gate is already high, and Mf carries more of the fall than in the analysis. This raises the
  real gain, most where much of the fall still comes after t = 0 (mid control).
- A square-law Mf. The starved stack behaves as a current source. In a DC sweep of its drain at tt and
  mid control it keeps 88% of its current at 0.2 V, where a square-law device would keep 66%. The foot
  node, which the footer pulls down while Mf is off, also lets Mf start each fall at full gate drive.
  Both put the real drive above the DC figure we use, which raises the gain.
- Long-channel devices. The ASAP7 devices are velocity-saturated, but the analysis is normalized to
  the measured full-drive currents, so little of this reaches the gain. The constant-current threshold
  (0.178 V for Mn) instead of the extrapolated one moves the mid prediction by less than 0.005.
- Equal node load. Mf adds its gate and drain to every node, a few femtofarads next to 256 fF of bank
  at code 16. This costs the FFNSD ring about 1%, which is the difference at 0.2 V (0.997 against
  1.01).
- Mf fully on. The paper's Mf has no footer. Ours is never fully on inside the window, which bounds
  the gain at about 1.48 at vdd - 0.2 V.

We have not separated the first two effects in simulation. They are the likely reason why the ring
beats the analysis at mid control.

## Simulation cost

Every tuning curve first runs code 0 at a 1 ps step and times it from 1.5 ns to 3.5 ns, as all points
did before. The other codes take their step from a period estimated from code 0's, on a straight line
over the code with the period growing by 1.8 times its code-0 value at code 31 (the tuning curves grow
by 1.86 at ff to 2.2 at ss). Each point takes 125 steps of its estimated period where that is coarser
than 1 ps, settles for eight estimated periods and is timed over eight more, but never from later
than 1.5 ns or to later than 3.5 ns. The estimate comes within 3.5% above and 17% below every period
of the baseline tuning curves, which the ring tests keep as a recorded case. A point that shows fewer
than 100 steps a cycle runs again at 1 ps to 5 ns, and a slow point with too few edges runs again to
5 ns at its own step, as before. In the runs below no point needed the 1 ps rerun, and at ss the same 8 slow points
at the low control voltage ran again to 5 ns.

Code 16 at mid control also keeps the 1 ps step and the 1.5 ns to 3.5 ns window, because the speed-up
divides it by the NSD ring's frequency, which runs that way. Both then carry the same step error and
the ratio reads exactly as before. The mode check, the NSD ring and the band search of the other
benches (pllsim.ring.frequency and pick_band) are unchanged.

A run with no step limit stopped on "Timestep too small" at ff in the second point, so every point
keeps a step limit of one 125th of its period.

We hold the figures to these tolerances against the baseline: frequencies within 0.1%, band margin
and overlap within 0.1 point, kvco within 0.3% (it is a difference of two frequencies), power within
0.1%, and mode_ok, picked_code and speedup exactly. The baseline is the CI run of commit f3bc08d, and
the new figures are from `signoff sim signoff/pll.toml ring` at each corner on commit 4951bdd, both on
the schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mode_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| picked_code | 14 | 14 | 2 | 2 | 31 | 31 |
| f_mid_ghz | 3.94464 | 3.94395 | 4.04548 | 4.0449 | 4.09929 | 4.0987 |
| band_margin_pct | 11.5405 | 11.5244 | 13.606 | 13.5935 | 15.8621 | 15.8492 |
| band_overlap_pct | 41.3504 | 41.3631 | 36.7239 | 36.732 | 43.7793 | 43.7961 |
| kvco_ghz_per_v | 4.8716 | 4.87209 | 5.56692 | 5.567 | 4.43645 | 4.4371 |
| power_mw | 3.39908 | 3.39901 | 2.12869 | 2.1286 | 5.34369 | 5.3436 |
| speedup | 1.30555 | 1.30555 | 1.33048 | 1.33048 | 1.30435 | 1.30435 |
| cpu_s | 425.0 | 190.2 | 463.4 | 148.3 | 428.8 | 242.7 |

Over the 96 points of each corner the largest change of frequency was 0.026% at tt, 0.025% at ss and
0.024% at ff, always slower, and the largest change of the mid-control power was 0.007%. Code 0 and
code 16 at mid read the same to every written digit. Both runs shared the 8 cores with other benches
at a load average of 14 to 18, so we compare CPU seconds. The ring bench took 1,317 s of CPU over the
three corners before and 581 s after, 56% less. ff gains least (43%), since more of its fast bands
stay at 1 ps.

## Shorter windows for every tuning point

The wrdata files of the ring bench runs below (before), read again in a scratch script, show that the
ring settles within two cycles of its start pattern. At every point timed from an estimated period,
a window that starts two estimated periods after the start and times four more reads the frequency
within 6.5e-5 of the bench's own value (the worst case is at ff). Placed on the measured period, the
same window reads the power within 2.4e-4. Each such point now settles over two estimated periods,
never past 1.5 ns, and is timed over four more, never past 5 ns, instead of the eight and eight of
the section above. A slow point is no longer cut at 3.5 ns, so the 8 slow points at 0.2 V at ss no
longer run again to 5 ns, and a point that already ran to 5 ns is not run again.

Code 0 keeps its 1 ps step but no longer runs to 3.5 ns. The mode check runs code 0 at mid control
before the curves and reads the mid curve's code 0 frequency to six digits at every corner (7.2194,
4.4630 and 12.018 GHz at tt, ss and ff), so its period now times code 0 of all three curves over three
periods of settling and six timed. Code 0 runs 1.31 to 1.33 times slower at 0.2 V and 1.13 to 1.16
times faster at vdd - 0.2 V than at mid control, so the low curve still gets more than two cycles of
settling and four timed. Code 16 at mid control, the NSD ring and the mode check are unchanged, so the
speed-up reads exactly as before. The band search (pick_band) times its probes in the same way only
when asked, which the buffer bench does, so the loop bench's search is unchanged.

We hold each band's frequency at the three control voltages within 0.05% of the baseline, each band's
gain (f_high - f_low) within 0.1%, the mid-control power within 0.05%, margin and overlap within 0.05
point, and mode_ok, picked_code and speedup exactly. The baseline runs are `signoff sim
signoff/pll.toml ring --corner C` on commit 56fdbf4, whose benches are those of 8cf283f and whose
figures match README's. The new runs are the same command on commit 5a457b3. All are on the
schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mode_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| picked_code | 14 | 14 | 2 | 2 | 31 | 31 |
| f_mid_ghz | 3.94395 | 3.94393 | 4.04491 | 4.04476 | 4.09874 | 4.09878 |
| band_margin_pct | 11.5244 | 11.5258 | 13.5935 | 13.5878 | 15.8492 | 15.8512 |
| band_overlap_pct | 41.3631 | 41.359 | 36.732 | 36.7321 | 43.7961 | 43.7951 |
| kvco_ghz_per_v | 4.87209 | 4.87228 | 5.56703 | 5.56649 | 4.43708 | 4.43707 |
| power_mw | 3.39901 | 3.39884 | 2.12864 | 2.12843 | 5.34358 | 5.34356 |
| speedup | 1.30555 | 1.30555 | 1.33048 | 1.33048 | 1.30435 | 1.30435 |
| cpu_s | 210.1 | 97.1 | 153.0 | 101.7 | 247.7 | 102.2 |

Over the 96 points of each corner the largest change of frequency was 5.9e-5 at tt, 5.4e-5 at ss and
7.3e-5 at ff, with both signs, the largest change of a band's gain was 1.9e-4, 1.3e-4 and 1.4e-4, and
the largest change of the mid-control power was 1.6e-4, 1.0e-4 and 1.9e-4. In the clean-clone CI run of
8cf283f the bench took 214, 167 and 249 s of CPU. The runs here shared the 8 cores with other benches
at a load average of 12 to 16, so we compare CPU seconds. Against the CI run the bench now takes
55%, 39% and 59% less CPU at tt, ss and ff, and against the runs above 54%, 34% and 59% less.
ss gains least, because its slow bands were already cut at 3.5 ns and its lone 1 ps runs (the mode
check, code 16 and the NSD ring) are a larger share.

With tests/faults/feedforward_tap.patch applied to a scratch copy of commit 5a457b3 outside the
repository, the bench reported mode_ok = 0 at all three corners after the mode check alone. At tt and
ss the ring does not oscillate at code 0 at mid control (9.2 and 9.3 s of CPU), and at ff it runs in
the wrong mode with a node lag of 0.961 of a period (3.9 s). The mode check's deck is unchanged.
The doubled wire loads, the crossings and a full sign-off run were not run with these changes.
