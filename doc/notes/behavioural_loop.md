# Behavioural loop

The behavioural blocks in model/blocks/ named after the cells (the model's own blocks there start with model_) stand in for the transistor cells one for one, with the same ports, instance names and net names as spice/pll.spice, so a transistor block can replace its stand-in by swapping one `.include`. The ring is a phase-domain oscillator. Its frequency is `ring_f0 * (1 + ring_step)^(16 - code) + ring_kvco * (vctrl - vdd/2)`, so a higher band code is slower, as a larger bank capacitance makes it. The phase is integrated on a capacitor and both taps are `vdd/2 * (1 - tanh(4 cos(2 pi phase)))`. A `.param ring_f0=...` (or ring_kvco, ring_step) placed after the include overrides the defaults, because ngspice keeps the last definition. The divider, PFD and lock window are continuous-time master-slave latches (B sources charging 3 fF nodes), and their delays are lossless transmission lines. The PFD's shorter output pulse is 50 ps wide at its outputs.

model/behavioural_loop.sp runs the typical corner, and model/behavioural_loop.py runs it through run_deck and prints the figures. The reference is placed on the divider's first edge, the preset holds mid for four reference cycles, and the release comes half a cycle later with every following reference edge 100 ps late.

| Run | Max step | lock_phase_ps | Linear loop, same window | CPU s |
|---|---|---|---|---|
| 300 ns (the deck) | 1 ps | 13.6 | 13.7 | 55 to 74 |
| 500 ns (`--stop-ns 500`) | 1 ps | 3.1 | 2.9 | 141 |

The CPU time of the 300 ns run moved between 55 and 74 s with the load on the machine. These runs had the first filter (5 kΩ, 35 pF, 2.2 pF) and pump code 20. The filter was later scaled for twice the current (2.5 kΩ, 70 pF, 4.4 pF) and the deck's pump code doubled to 40, which leaves the loop's response unchanged. The 300 ns run then gave 13.58 ps in 93 s of CPU (`python3 model/behavioural_loop.py` at tt).

We chose a 1 ps maximum step. In a run of the same blocks with the release at 16 ns, a 1 ps step stayed within 0.5 ps of a 0.5 ps step on every cycle's phase error, and within 0.3 ps on lock_phase_ps. Against the same 0.5 ps run, a 2 ps step moved a cycle's phase error by up to 2.4 ps and a 5 ps step by up to 7.3 ps, because the 3 ps latch edges are then no longer resolved.

## Design failures

**XSPICE blocks hung the transient.** The first divider, PFD and lock window used d_tff, d_dff and gates between adc_bridge and dac_bridge, with every delay set. At a 1 ps maximum step the 300 ns run stopped advancing at 122.203 ns, near a div16 falling edge, without any message. It used over ten minutes of CPU before we stopped it. The same deck ran through at a 2 ps step, and also got past that point when it was stopped at 122 ns and resumed. We did not isolate the cause inside the event-driven solver. We rewrote the three blocks as continuous-time latches, so no event-driven element is left. This also removes the up-to-one-step timing error that adc_bridge adds to each edge.

**Singular matrix at the operating point.** The filter nodes have no DC path when the preset switches are open, and the first Newton pass sees them open. ngspice recovered by gmin stepping, but run_deck rightly fails on the warning. The open preset switches now leak 1 nS to mid. That is 50 pA at 50 mV, against a 20 µA pump.

**The 100 ps step does not settle to 10 ps in 300 ns.** The loop behaves as the loop design table says (3.7 MHz unity gain, 63° phase margin), and the simulated lock_phase_ps is within 0.2 ps of the linear loop's. The filter zero at 1 / (2 pi R C1) = 0.91 MHz lies four times below the unity-gain frequency, so the error overshoots by 17 ps about 150 ns after the step and then decays with a time constant of about 180 ns. Over the last 20 reference cycles of a 300 ns run the largest error is 13.6 ps, against the 10 ps limit of lock_phase_ps. By 500 ns it is 3.1 ps. This is not fixed in the blocks, because it needs a change to the loop, the run length or the step. The linear loop gives the following for the 300 ns window.

| Change | Unity gain, MHz | Phase margin | lock_phase_ps |
|---|---|---|---|
| None (20 µA, 5 kΩ, 35 pF, 2.2 pF) | 3.7 | 63° | 13.7 |
| Pump 30 µA | 5.4 | 61° | 7.0 |
| Pump 40 µA | 6.9 | 58° | 4.7 |
| R 7.5 kΩ | 5.1 | 57° | 5.8 |
| C1 17.5 pF, C2 1.1 pF | 4.1 | 58° | 13.3 |
| Run of 400 ns, no other change | 3.7 | 63° | 6.7 |

These phase margins leave out the reference sampling delay.

## Swapping blocks one at a time

model/swap.py runs this loop with chosen blocks replaced by their transistor cells (starting with
`uic`, since the transistor divider and PFD have no operating point that ngspice finds). Two groups
were tried at tt with a 400 ns run. The pump group (bias, cp, cp_amp, loop_filter, vctrl_preset)
aborted at 366 ns with a time step too small at the behavioural PFD's B source. The digital group
(ref_rx, pfd, lock_window, divider) was stopped before it finished, to free the machine for the
transistor loop. No swap run has completed yet. The transistor loop itself was then closed with every
block on transistors (loop bench).
