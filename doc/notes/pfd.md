# PFD, reference receiver and lock window: failures met

Each flip-flop of the PFD has an arm node, which is charged while its clock is low and cleared by the reset, and a state node, which a two-high stack of the clock and the arm node pulls low on the rising edge. The state node is pseudo-static. A minimum inverter drives a weak rvt keeper and the upb (or dnb) driver, and up (or dn) is driven straight from the state node. The reset gate takes both state nodes and en, drives a PMOS gate load on clear, and a single inverter gives clear_b to the state pull-ups. The reset ends as soon as one state node is high again. The PFD has 35 devices and the earlier one had 64.

The lock window ORs up and dn in a NOR. A reset path replica (a detect stage that holds until the sample has risen, a clear inverter and a state pull-up stage with a PMOS gate load for the margin) drives the sample clock. A dynamic stage holds the pulse level from the sample edge on, and a clocked inverter writes it into a static latch on phase_ok. The lock window has 28 devices and the earlier one had 48.

| Corner | reset_pulse_ps | Window threshold, divider leading | Window threshold, divider lagging |
|---|---|---|---|
| tt | 44.2 | 25 to 30 ps | 25 to 30 ps |
| ss | 58.0 | 30 to 35 ps | 35 to 40 ps |
| ff | 34.2 | 20 to 25 ps | 20 to 25 ps |

The thresholds were found by stepping the divider offset in 5 ps steps, one reference cycle per step, with the bench deck.

## Reset ended before the outputs had risen

In the first cut the reset came from a plain inverter after the detect gate. The loop was shorter than the rise of up into 2 fF, so up reached only 0.43 V before it was cleared and the overlap at vdd/2 was a few picoseconds. The side set first also lost its keeper fight and dropped back low, because clear ends with the first state node that rises. Wider output drivers and a longer reset path fixed both.

## Reset pulse spread over corners

With a stacked NMOS pair in the clear inverter the overlap was 31 ps at ff, 41 ps at tt and 55 ps at ss. The whole loop moves by about 1.8 times between ff and ss. A PMOS gate load of nine fins on clear in place of the stack moves less, so the overlap is 34 to 58 ps from ff to ss. The ff value is still slightly below that of the earlier cell (35.5 ps).

## upb lagging up

With upb driven by an inverter from up, upb fell 16 ps after up rose, and the pair crossed at 77% and 16% of the supply. upb is now driven from the keeper inverter, and the up driver has one fin less than the upb driver, so the pairs cross at 41% to 61% of the supply at all three corners.

## Sample edge swallowed

Stacked stages with a slow leading edge and a capacitor on the margin node made the delayed pulse shorter at every stage, and in lock it never reached a full sample edge. The first replica stage now holds until the sample has risen (a series NMOS on sample in its pull-down), so the later stages can be as slow as needed.

## Window threshold spread with a capacitor load

A capacitor carries cscale, so the margin stage moved 1.7 times from tt to ss while the PFD overlap moved 1.4 times. The threshold was about 20 ps at tt and 40 to over 45 ps at ss. A PMOS gate load in its place moves about as much as the PFD, which gives the thresholds in the table.

## Held pulse level lost by charge sharing

The held node first had the pulse_b device at the top of its stack. When the pulse ended during the sample, the held node shared charge with the empty stack node and fell from 0.7 V to 0.45 V. The sample_b device is now at the top, so the held node stays isolated while sample_b is low.

## Latch not written high

The one-fin PMOS pair of the write stage could not overcome the rvt NMOS keeper within the sample, and phase_ok stopped at 0.11 V. The write PMOS devices have three fins and the NMOS devices two.

## Operating point fails at ff

At ff and -40 °C the operating point of the bench did not converge (gmin and source stepping both failed on the latches). The bench starts the transient from zero with uic, and en is held low for the first two reference cycles, which clears both flip-flops before the first compared edge.

## Static offset from the input edges

With the inputs aligned at vdd/2, dn rises about 3.5 ps after up at tt. The divider input has the 20 ps source edge while the reference input comes through the receiver with a sharper one. The loop will settle with that offset at the PFD inputs. The overlap is read as the time both outputs are above vdd/2.

## phase_ok dipped at every write

phase_ok was the latch node itself. At every sample edge the clocked inverter connects it for a moment to its own stack node, which the pulse of that cycle has discharged, and the keeper then pulls it back. In lock the flag dipped by 45 mV about 140 ps after each reference edge, so the loop bench's lock_flag read 0.946, 0.945 and 0.947 of vdd at tt, ss and ff in the clean-clone CI run of commit 57601f5, and 0.934 to 0.937 with 0.30 fF wire loads (doc/wire_load_study.rst). The latch node is now internal (state) and phase_ok comes from an output inverter on phase_b, a 2-fin PMOS and a 1-fin NMOS. In the lock_window bench at tt, the least high level of phase_ok over the skew run rose from 0.657 V to 0.6998 V, and the window rows hold at tt, ss and ff. The loop bench then gave lock_flag 0.9998 of vdd or more at tt, ss and ff, in the clean-clone CI run of commit 0e6a7a0 and with 0.30 fF of wire load (commit 1f97946). The change costs two devices and one wire load, and adds about one gate delay to the flag, which the logic samples on the reference clock.

## The window run stopped at the cold crossing

At ss, 0.665 V and -40 °C (make crossings) the lock_window bench's window run stopped on "Timestep too small" at 13 ns with a 1 ps largest step, with trap and with gear integration alike. With a 2 ps step it ran through. The bench now repeats a window run that stops that way at 2 ps and prints window_retry. At the cold crossing the repeat gave all four window rows met.
