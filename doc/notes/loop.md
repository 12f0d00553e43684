# Transistor loop notes

## A frequency error at release settles with R C1

The first closed runs held the preset at mid for four cycles and released with the 100 ps step. At tt
the ring at mid ran 0.19% fast, which needs vctrl about 1 mV lower. The proportional path turns a
phase error e into an average vctrl offset of Icp R e / Tref (12.5 uV a ps at code 10), so the loop
sat about 80 ps off while C1 slowly took up the 1 mV, and that error decayed with R C1 (175 ns at
tt, 250 ns at ss). After 400 ns the last 20 cycles still showed 20.5 ps at tt, and at ss, which
started 1.8% fast, 145 ps (loop bench, schematic, first run). The phase step alone settles much
faster.

We now start the loop the way the plan describes it: at the band and pump code that calibration
gives, and at the lock voltage, with the pump off for the first cycles. The bench takes
calibration's projection from the two gain points and refines it with two secant steps on the
loaded ring, forces that voltage on vctrl and C1 as the initial state, and leaves the preset open.

## The whole loop has no operating point

ngspice found no DC solution for the loop because the TSPC divider and the PFD's dynamic nodes have
no DC path. The bench solves the operating point of the bias, pump, filter and preset alone, with
vctrl forced to its start voltage, and starts the transient from those node voltages with `uic`.
The digital nodes start at zero and settle in the first reference cycles, while the pump is off.

## CPU time

The loop holds 267 FinFETs and every step is 1 ps, so 400 ns is 400,000 steps at several
milliseconds each. The first runs took 2,570 s of CPU at tt and ss with the earlier 112-device PFD and
lock window, on a loaded machine. The leaner PFD and lock window (63 devices) came in for that reason.

## A static phase offset of about 11 ps

Started at the lock voltage, the loop at tt overshoots to +25 ps about 150 ns after the step and
then settles towards a static offset near 11 ps, with the divider lagging (loop bench, tt, 15.3 ps
over the last 20 cycles at 400 ns). At ff the offset is larger (30.9 ps at 400 ns). A short probe
of ref_rx, PFD, pump and buffer alone, with vctrl held at 0.357 V by a source and both inputs
switching together, shows where it comes from: the pump delivers a net -0.08 fC a cycle at zero phase
error, and +0.10 fC with the divider 10 ps late, so its charge balances about 4.5 ps late at code 22
(scratch run at tt, pump code 22, outside the benches). With the inputs aligned at the PFD pins, dn
rises 2.5 ps before up and falls 1.3 ps after it, so the dn pulse is 3.8 ps longer (49.4 against
45.6 ps), which accounts for the whole net charge. Being a pulse-width difference, it scales with the
pump current, so it costs about 4 ps of offset at any code. In the loop the divider's TSPC output drives the PFD's div input while
ref_rx drives its ref input, so the two inputs also see different edges, which we take to be the
rest of the 11 ps. The next step is to balance the PFD's up and dn paths, drive the div input
through a copy of the reference receiver, and measure the remaining offset with that probe at every
corner before the loop runs again.

The probe showed more than the PFD's pulse widths. With identical edges at both pins the pump itself
delivered a charge a cycle that moved with its code, because the up idle switch turned off before the
up switch turned on and the source current piled up on the switch node (doc/notes/charge_pump.md).
The divider's output now passes a copy of ref_rx, the pump steers with small switch nodes and a
delayed up idle switch, and the filter is scaled for twice the current. The offset bench gives 0.1 ps
at tt at the trimmed code 21. The loop bench at tt then settles the 100 ps step to 2.28 ps over the
last 20 cycles of a 500 ns run, with phase_ok at 0.95 of vdd or more over those cycles
(`signoff sim signoff/pll.toml loop --corner tt`, schematic, 3,003 s of CPU for the closed run). The
same run read at earlier windows gives 10.2 ps at 300 ns, 4.8 ps at 400 ns and 3.4 ps at 450 ns, so
the remaining error is the settling tail of the step and not an offset. That run had an earlier
netlist of the preset (50 kΩ keeper). The clean-clone CI run with the final preset gave 2.28 ps (tt),
0.68 ps (ss) and 2.37 ps (ff), with 4,080 to 4,115 s of CPU for each closed run while eight
bench-corners ran side by side.
