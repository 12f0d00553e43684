# Control logic flow

pll_ctrl goes from rtl/*.sv to a routed layout through the stock OpenROAD flow scripts (ORFS) for
ASAP7. The flow is `flow/flow.tcl`, with the ORFS design configuration in `flow/config.mk` and the
constraints in `flow/pll_ctrl.sdc`, in ps and fF as the asap7 libraries. The script runs ORFS from
`$FLOW_HOME` up to `finish` with every output under the work folder that it is given, and ORFS sources
the same script again at the end of its final report, where it writes our corner report
(`reports/asap7/pll_ctrl/base/6_corners.rpt`). The flow bench (`benches/flow.py`) runs the script in
`$SIGNOFF_DIR`, or in build/flow when it is run by hand, and reads its figures from that report and
from the flow's logs. `make flow` runs the bench into build/flow and draws doc/plots/logic_layout.png
from 6_final.gds.

![layout](../plots/logic_layout.png)

The plot shows metal 1 to metal 5 of the routed block.

## Constraints

| Item | Value | Reason |
|---|---|---|
| clk_ref | 4000 ps | the 250 MHz reference |
| div4 | 500 ps | 1 GHz in lock, but see below |
| Derate | 0.95 early, 1.05 late, on cell and net delays | the same at both corners |
| Inputs | 2000 ps max, 50 ps min, to clk_ref, driven by BUFx2 | half the reference period outside the block |
| Outputs | 2000 ps max, 0 ps min, to clk_ref, 2 fF | half the reference period outside the block |
| clk_ref to div4 | datapath-only max delay of 500 ps, no hold check | synchronized crossings |
| div4 to clk_ref | datapath-only max delay of 1000 ps, no hold check | still count bus, fault toggle and ref_lost |
| div4 to loss | max delay of 3000 ps less the 2000 ps output delay | ref_lost leaves unsynchronized |
| rst_n | datapath-only max delay of 1000 ps, no hold check | asynchronous reset into synchronizers |

div4 runs at 1 GHz in lock, but the band search runs the ring at other bands. At ff its first trial
(code 16) runs at 6.3 GHz at mid, and the divider bench verifies the divider up to 8 GHz at ff, so we
time div4 at 8 GHz / 4 = 2 GHz. A band written by hand can run the ring faster than that (code 0 at ff
reaches 12.0 GHz at mid and 13.9 GHz at the top of the tuning window). Neither the divider nor the
logic is verified there. We tried 288 ps (13.9 GHz / 4) first, see below.

No crossing is cut. The counter's gate and direction and the watchdog's marker enter div4 through
two-flop synchronizers, and the counter's asynchronous clear releases only while the gate is low, so
one div4 period bounds them. The count bus (both of the counter's incrementers, through the
subtraction of the handover) is sampled in clk_ref after it has been still for several div4 cycles,
the watchdog's fault toggle enters a two-flop synchronizer, ref_lost enters the watchdog's reset
synchronizer, and the status read of loss samples ref_lost as it is. A quarter of the reference
period keeps these well inside the count's still time. The bound is set between the clocks, so it
covers every register of the div4 domain, the counters included. The OpenSTA of this flow has no
-datapath_only, and -ignore_clock_latency gives the same datapath bound. OpenSTA takes a port's output delay off a max delay that ends
at that port, so the bound on ref_lost to loss adds the output delay back.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and Yosys here has read_slang built in |
| CORNER | WC | synthesis at the slow corner (the platform's default is the fast one) |
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | |
| HOLD_SLACK_MARGIN | 20 ps | hold repair aims 20 ps past zero |
| ADDER_MAP_FILE | empty | see the counter below |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | |
| NUM_CORES | 1 | signoff runs benches side by side |
| MAX_REPAIR_TIMING_ITER | 100 | bounds each timing repair, see the simulation cost |
| PRE_FLOORPLAN_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | flow/repair_bound.tcl | passes the bound to repair_timing |
| DETAILED_ROUTE_ARGS | the stock arguments and -no_pin_access | detailed routing reuses the pin access of global routing |
| POST_FINAL_REPORT_TCL | flow/flow.tcl | the corner report |

The script sets TMPDIR to /tmp for yosys-abc. Port budgets count from the clock ports, not from the
mean clock arrival at the registers, because signoff does not time this block. So the flow keeps its
own timing repair after clock tree synthesis, and no POST_CTS_TCL sources the SDC again.

## Corner report

The report holds the worst slack of every path group at each corner, for setup and for hold, from
report_checks in the final session with the extracted parasitics. The bench takes the worst group of
each and converts it from the report's time unit (ps) to ns.

The derate is read back from the timer, not from the SDC. The script reports the worst register path
at slow for setup and at fast for hold, then unsets the derate and reports the same paths again. The
bench adds up the delays of cell arcs and of net arcs on each, and derate_pct is the least of the
four ratios (late and early, cells and nets), rounded to 0.01%. A path that changes between the two reports fails the
bench.

## Results

These figures come from the flow bench of the clean-clone CI run of commit 8cf283f, the routed layout
of the stock ORFS flow.

| Figure | Limit | Value |
|---|---|---|
| Setup slack, slow (ns) | at least 0 | 0.0492 |
| Hold slack, slow (ns) | at least 0 | 0.0392 |
| Setup slack, fast (ns) | at least 0 | 0.2942 |
| Hold slack, fast (ns) | at least 0 | 0.0237 |
| Derate, read back (%) | at least 5 | 5 |
| Detailed-route violations | 0 | 0 |
| Cells, without fill and tap cells | | 4086 |
| Design area (µm²) | | 502 |
| CPU of the flow (s) | | 722 |

In the run of commit 00eee94 (3804 cells, 467 µm²) the worst setup path ran on div4 at slow, from the
watchdog's level count to its fault toggle, and 277 of the cells were flip-flops and 280 tie cells. The asap7
flip-flop with an asynchronous reset also has a set pin, so each one needs its own tie. Detailed routing takes most of the flow's CPU.
The figures of the logic before the loop-gain trim (commit 0e6e9d7) were a setup slack of 0.0176 ns
at slow, 2434 cells and 301 µm².

The planted fault `tests/faults/period_units.patch` writes the period of clk_ref as 4.0 in the ps
constraints. A copy of commit 9888e15 with the patch applied ran `signoff sim signoff/pll.toml flow
--corner tt` to the end. The bench exited 0 with a setup slack of -1.310 ns at slow (-0.602 ns at
fast), and signoff marked the four slack rows missed. The faulted flow took 928 s of CPU and 928 s of
wall time against 791 s. Repair after clock tree synthesis took 68 s instead of 19 s, and global
routing with its repair 174 s instead of 67 s, while detailed routing took the same 9 minutes. The
repairs left 3289 cells (995 of them repair buffers) on 385 µm². The stock repair stopped on its own
limits then, and the flow now bounds it by count (see the simulation cost below). `signoff run
signoff/pll.toml --only faults` planted the same patch in its own copy and saw setup_slack_slow fail
at -1.310 ns after 1033 s. Its second half, which runs every row of the specification on a clean
copy, was stopped unfinished, because it runs every bench at every corner.

## Simulation cost

The flow runs on one thread (NUM_CORES = 1). Detailed routing takes about two thirds of its CPU, most
of it in the first two of its four iterations (about 3 minutes each), and every other step takes
between 4 and 70 s. Two settings cut the cost, and neither changes the normal layout.

Detailed routing no longer repeats pin access. Global routing runs pin access and keeps the access
points in the database, and the stock detailed route then ran it a second time (53 s of CPU by the
router's own count). With -no_pin_access in DETAILED_ROUTE_ARGS it takes them from the database. We
allow no change at all here. The routed database gets a new checksum, but the run after the change
wrote the same 6_final.def, byte for byte, and the same corner report.

Timing repair stops after 100 iterations. ORFS documents MAX_REPAIR_TIMING_ITER, but the repair helper
of this version does not pass it on, so flow/repair_bound.tcl wraps the helper before floorplan,
clock tree synthesis and global routing and adds -max_iterations. The normal run finds no setup
violation at any of these steps, and its hold repair after the tree ends after about 45 iterations, so
the bound leaves it alone. Every stage database, from synthesis to the final one, has the checksum
it had with the pin access change alone (the flow log prints one for each step), so the tolerance is
zero here too. Under the period fault the repair cannot close a 1.4 ns miss on 449
endpoints, and without the bound it ran about 1440 iterations after the tree (122 s) before giving
up. Note that the bound applies to each phase of setup repair, so a log can show more than 100
iterations in all.

These are the figures of the normal run before and after, from `signoff sim signoff/pll.toml flow` on
commit f3bc08d and on commit 0be69b2, which has both settings.

| Figure | Before | After |
|---|---|---|
| setup_slack_slow_ns | 0.049181 | 0.049181 |
| hold_slack_slow_ns | 0.03924 | 0.03924 |
| setup_slack_fast_ns | 0.29418 | 0.29418 |
| hold_slack_fast_ns | 0.023721 | 0.023721 |
| derate_pct | 5 | 5 |
| route_violations | 0 | 0 |
| cells | 4086 | 4086 |
| area_um2 | 502 | 502 |
| cpu_s | 729.65 | 700.09 |

The machine was shared while these ran. The run before saw a load average of 6 to 18 on 8 cores, the
run after one of about 26, and a run with the pin access change alone (commit 7dca733) took 642 s at
about 22. The same routing iterations took between 427 s and 465 s of CPU in these three runs, so
one run's CPU is good to about 5% under such load, and the saving that does not depend on the load
is the 53 s of pin access, or 7%.

Under the period fault, copies of commit f3bc08d and of commit 0be69b2 with
tests/faults/period_units.patch applied ran `signoff sim signoff/pll.toml flow`, at a load of about 23
and 25. Both routed clean and failed all four slack rows, setup_slack_slow among them, and the fault
run now costs 27% less.

| Figure | Before | After |
|---|---|---|
| setup_slack_slow_ns | -1.388 | -1.377 |
| hold_slack_slow_ns | -0.0907 | -0.0926 |
| setup_slack_fast_ns | -0.640 | -0.631 |
| hold_slack_fast_ns | -0.0223 | -0.0230 |
| derate_pct | 5 | 5 |
| route_violations | 0 | 0 |
| cells | 5492 | 5568 |
| area_um2 | 626 | 638 |
| cpu_s | 1137.5 | 834.3 |

Most of the saving is in the steps that repair. Floorplan took 26 s of CPU before and 13 s after, the
clock tree step 134 s and 49 s, and global routing 238 s and 125 s. Detailed routing took 595 s and
510 s, of which 66 s before was its second pin access.

## Synthesis timing bench

The synth_timing bench (`benches/synth_timing.py`) times pll_ctrl right after synthesis, so a broken
constraint can be caught in seconds rather than after routing. It runs only the flow's own synthesis
step, the ORFS target `1_2_yosys.v` with `flow/config.mk`, in a work folder of its own (`$SIGNOFF_DIR`,
or build/synth_timing by hand), so the netlist is the one that the flow goes on to place and route.
It then asks ORFS for SLOW_LIB_FILES and FAST_LIB_FILES and runs OpenSTA (`sta`) on
`flow/synth_timing.tcl`, which reads those Liberty files by corner as the flow does, links the netlist,
reads `flow/pll_ctrl.sdc` with its 5% derate and sources `flow/flow.tcl`, which writes the same corner
report as in the flow. The bench parses that report with the flow bench's parser, so an unparsed line,
a missing section, a missing tool or a tool that exits non-zero fails it.

Clocks are ideal and the netlist has no wires, because nothing is placed yet. Every net arc therefore
has zero delay, and the derate is read back from the cell arcs of the two derate paths alone. The
timer's log shows 28 warnings that some XOR, XNOR and half-adder arcs of the fast SIMPLE library are
missing from the slow one. OpenROAD prints the same 28 when it reads these files by corner, as the
flow does.

The figures below come from `signoff sim signoff/pll.toml synth_timing --corner tt` on commit 36efd76,
next to the routed flow's figures of README (the clean-clone CI run of commit 8cf283f).

| Figure | Limit | Synthesised netlist | Routed layout |
|---|---|---|---|
| Setup slack, slow (ns) | at least 0 | 0.0366 | 0.049 |
| Hold slack, slow (ns) | at least 0 | 0.0352 | 0.039 |
| Setup slack, fast (ns) | at least 0 | 0.2814 | 0.294 |
| Hold slack, fast (ns) | at least 0 | 0.0288 | 0.024 |
| Derate, read back (%) | | 5 | 5 |
| CPU (s) | | 18.5 | 722 |

Hold is met at both corners before clock tree synthesis. The worst setup path at slow is on div4, from
the watchdog's idle count to its fault toggle, with 12 ps less slack than the routed layout's worst
setup path. We have not compared the two paths cell by cell. Yosys takes about 12 s of the CPU and the timer about 5 s. The signoff
run took 29 s of wall time at a load average of about 13 on 8 cores, and the bench alone 22 s.

The planted fault `tests/faults/period_units.patch` now fails the row synth_setup_slack_slow. A copy of
commit 36efd76 with the patch applied, outside the repository, ran the same command. The bench exited
0 with a setup slack of -1.388 ns at slow and -0.664 ns at fast, both on clk_ref, and signoff marked
both setup rows missed, while both hold slacks stayed as in the clean run. That run took 18.4 s of CPU
and 29 s of wall time. Aimed at the flow bench, the same fault cost 810 s of CPU in the CI run of
commit 8cf283f (setup slack -1.377 ns at slow after routing). `signoff run --only faults` was not run
with the new target.

The two benches share the flow bench's parser, its tool runner and its printing of the slacks, and the
parser now also reads the lines of an ideal clock. The flow bench ran `signoff sim signoff/pll.toml flow
--corner tt` on commit 226ae9e after this change and printed every figure as in the table of the
simulation cost below (setup slack 0.049181 ns at slow, 4086 cells), in 686 s of CPU.


### Period check and up/down counter over 500 ps

With the loop-gain trim, the first run ended with a setup slack of -0.221 ns at slow, on the
watchdog's period check, and the counter, then one up/down adder, was 37 ps short as well. A run
with two counters that only count up was still 55 ps short after clock tree synthesis, because
Yosys and ABC built each carry as one chain of OR gates through the enable and all twelve bits. The
counters now step in groups of four bits under registered carry flags, and the period check reads
only registers, which the flow meets with 54 ps to spare (doc/notes/logic.md has the details).


### No RTL in synthesis

slang stopped with an elaboration error and no message. The file list in config.mk was built from
DESIGN_DIR with `:=`, before ORFS sets DESIGN_DIR, so VERILOG_FILES was empty. The paths are now
expanded when they are used.

### ABC's target read from the SDC

ORFS takes ABC's clock period from the first `-period` in the SDC. With `-period $ref_period` it wrote
the variable's name to clock_period.txt. The clocks now have literal periods, and div4 comes first so
that ABC aims at the faster clock.

### Ripple counter on div4

The platform maps adders to chains of its half adders, which ABC cannot restructure. The counter's
path took 582 ps at the floorplan against a 288 ps clock. With ADDER_MAP_FILE empty, Yosys maps the
adder to gates and ABC restructures it, and the same path took 500 ps.

### div4 at 13.9 GHz / 4

At 288 ps the counter still missed by 246 ps at slow. The async-reset flip-flop alone takes 107 ps from
clock to output and 34 ps of setup, which leaves 147 ps for a 12-bit increment at 0.63 V and 100 °C.
The divider is verified only up to 8 GHz, so div4 is now timed at 500 ps, which the flow meets with
17.6 ps to spare.

### loss missed by 1.9 ns

The first bound on div4 to clk_ref also covered ref_lost to the loss port, where OpenSTA subtracted
the 2000 ps output delay from the 288 ps bound. The crossing back now has its own bound, and the one to
loss adds the output delay back.

### No per-corner worst slack

report_worst_slack in this OpenROAD takes no corner. The report uses report_checks with `-scenes` and
the slack_only format, which gives every path group at one corner.

### Derate path not found

The pins of a timing path come endpoint first, so the first attempt reported a path from the endpoint
and found none. The script now reports through the start register's output pin to the endpoint.

### Ideal clock lines in the corner report

The first synthesis timing run stopped on an unparsed line, `clock network delay (ideal)`, and then on
the capture flip-flop's clock pin, which an ideal clock prints with a time and no delay. The parser now
reads both, the pin line only after the data arrival so that it can never stand for a point of the
launch path.

### No net delay to derate

Without wires every net arc of a derate path is zero, so the ratio with and without the derate has
nothing to compare and the flow bench's check fails. The synthesis timing bench reads the derate from
cell arcs alone.
