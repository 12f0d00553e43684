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
