# PFD, reference receiver and lock window: failures met

Each flip-flop of the PFD is an arming latch (set while its clock is low) and a state latch (set on the rising clock edge while armed), both static complex gates cleared by one reset net. The reset is detected from the two state_b nodes and en, then delayed by a stacked inverter and a minimum inverter. The lock window ORs up and dn in a NOR, delays that pulse by a copy of the reset delay plus a margin, and samples the pulse with a static master-slave flip-flop on the delayed edge.

## Reset pulse too long

The first cut had two stacked inverters in the reset delay and the up/dn overlap in lock was 66 ps at tt. The detect gate (minimum width) driving a stacked stage and the set path through the state latch were already slower than expected. Replacing the second stacked stage by a plain inverter and widening the detect gate's series PMOS brought it to 45 ps at tt. With a stacked stage of two fins driving the clear net the overlap was 55 ps, and with a two-fin inverter there it was 40 ps, so the minimum inverter was kept.

## phase_ok low in lock

With four stacked stages and an inverter, the sample clock rose 63 ps after up while the ORed pulse lasted 66 ps, so phase_ok was low at zero phase error. The delay must cover the whole reset loop plus the window, not the window alone. The chain now starts with a copy of the two reset-delay stages and adds four stacked stages and three inverters for the margin.

## Window threshold spread over corners

The threshold is the difference of two delays of 60 to 90 ps, so it moves more than either delay. Measured with the divider stepped in 5 ps steps, it is about 25 to 30 ps at tt, 37 to 44 ps at ss and 15 to 20 ps at ff. The tt value was set so that 10 ps still reads as in lock at ff and 50 ps as out of lock at ss. A tighter window would need a threshold that does not subtract the reset loop.

## Wide-gate loads add little delay

Stages of one fin driving an inverter of 2 or 4 fins by 4 fingers were tried to save devices in the lock window chain. The gate load of ASAP7 devices is small against the wire and junction load, so a pair added only a few picoseconds and the stacked stages were kept.

## Operating point fails at ff

At ff and -40 °C the operating point of the bench did not converge (gmin and source stepping both failed on the latches). The bench starts the transient from zero with uic, and en is held low for the first two reference cycles, which clears both flip-flops before the first compared edge.

## Static offset from the input edges

With the inputs aligned at vdd/2, dn rises about 2 ps after up because the divider input has the 20 ps source edge while the reference input comes through the receiver with a sharper one. The loop will settle with that offset at the PFD inputs. The overlap is read as the time both outputs are above vdd/2.
