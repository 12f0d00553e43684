# Sign-off margins and planted faults

## How the least margins were taken

The Least margin column of README's results table is the smallest distance to the limit, as a share
of the limit, over the three corners of a clean-clone CI run, the wire-load study (every bench at
0.30 fF on every local net, `make wire-study`, doc/wire_load_study.rst) and the crossings (each
block's shortest bench, the offset bench and the model at ss with 0.665 V and -40 °C, ff with 0.665 V
and 125 °C, and with the passive spread reversed, `make crossings`, doc/crossings.rst). Each entry
names its run by commit, and rows marked "this run" come from the corners of the sign-off run of
f4b1295 that the table is taken from.

The loop filter (doc/notes/loop.md) and the lock window's output inverter (doc/notes/pfd.md) were
changed after the wire-load study to raise the rows with the least margin that were met. The model,
preset, lock_window and loop benches were then repeated at 0.30 fF, at the commits that the column
names.

The rows that the trim moved (lock time, bandwidth, phase margin, the seed rows and the model's
mismatch offset) take their least margin over the run of f4b1295 and the model bench at the four
crossings, at the commits that the column names, which came before the divider's clock buffer. The crossings were run one at a time with `signoff sim` on the cells and logic of that
run: hot and passive_low at af58b9b, cold and passive_high at its next commit, which changed only
documents, pending and the logic bench's list of misses (doc/notes/model.md).

Not every study was repeated on the latest circuits and decks:

- The offset bench was not rerun at the crossings on these cells, and doc/crossings.rst still holds
  the crossings of ae026e8. Rows marked ae026e8 come from those, on cells that were left as they
  were, except the PFD, whose lock_window and offset rows were rerun at the three corners only.
- The wire-load study has not been repeated on the rebuilt bias, pump, amplifier, lock window and
  PFD.
- The crossings and the wire-load study ran on the decks before the cheaper ones of the two-core
  sign-off (doc/notes/cpu.md). Of those, the lock_window, bias and preset benches were rerun at the
  four crossings with the new decks and met their rows there, and the ring at the cold crossing. The
  others were compared at the three corners only.
- The ring, buffer, offset, model and loop decks changed again for the two-core sign-off, and the
  crossings and the wire-load study were not rerun with them.
- Of the benches that the divider's clock buffer moves, only the ring divider bench ran at the
  crossings and at 0.30 fF (ss) on the new cells (doc/notes/divider.md). The ring, buffer, model and
  loop benches ran at the three corners alone.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. It must turn a
passing item into a failing one, and a bench that crashes under it does not count. The figures and
CPU seconds below are from the two-core clean-clone CI run of 0bbd138. The ring figure comes from
the schematic, the pump figure from the model's pump and PFD fits of the schematic, the logic figure
from the RTL in Icarus and the slack from the synthesised netlist.

| Fault | Patch | Item it fails | Figure with the fault | Bench CPU with the fault (s) |
|---|---|---|---|---|
| One ring stage takes Mp and Mf from node k-2 | feedforward_tap.patch (spice/ring.spice) | ring_mode | mode_ok 0 at tt, ss and ff (no oscillation at tt and ss, the wrong mode at ff) | 9, 9, 4 |
| The pump's source mirror at half its fins | half_source_mirror.patch (cells/cp.sch) | fit_mismatch_offset | 44.0, 58.1 and 34.7 ps at tt, ss and ff | 49, 49, 108 |
| The band search keeps a bit on the wrong side | search_bit.patch (rtl/band_search.sv) | logic_bench | 30 failures | none printed |
| The clock period written in ns in the ps constraints | period_units.patch (flow/pll_ctrl.sdc) | synth_setup_slack_slow | -1.388 ns | 16 |

In that run every fault turned its item from pass to fail, and the faults check took 170 s after
the spec check (975 s in the first two-core run, of 56fdbf4). Each fault is aimed at the shortest
bench that holds a row it must fail.

The specification asks that one circuit fault move a row of the model. Once the trim counts the
pump's own current, the half-size source mirror (an up current of about two thirds of the down
current) only raises the code, and the model locked at 5.0 MHz with it. The pump_fit bench runs the
model's own pump and PFD fits alone and prints the static offset that the nominal pump's up/down
ratio gives over the PFD's reset pulse at every code from 1 to the trim's ceiling, an own row at
most 3 ps, and the fault is aimed at it. The model bench keeps its own row at the code that the
logic chose (model_mismatch_offset, 20.7 ps at tt under the fault in an earlier run), and the cp
bench's pump_mismatch catches the fault too. Under the fault at ff the pump fit finds no point from
the loop's nodesets and falls back on the bias nodesets alone (model/blocks_fit.py).

The constraint fault is aimed at synth_timing, which times the flow's own synthesised netlist with
the same constraints and derate, so it no longer reruns the routed flow (doc/notes/flow.md). The ring
and model benches report a ring that does not oscillate and a loop that never locks as failing
figures rather than stopping, and they leave out the figures that need a working ring or a lock
point (doc/notes/ring.md, doc/notes/model.md).
