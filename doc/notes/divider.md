# Divider design notes

## Operating point of the chained stages

The first divider deck stopped at the transient's operating point ("Transient op failed", every node of the four stages at nan). A single tspc_div2 solves, but in the chain each stage clocks the next from a dynamic node that no DC path defines, so the solver found no point. The bench now starts the transient with `uic` and discards the first two div16 periods before it counts edges.

## Charge sharing in the output latch

In the first cut the clocked nmos of the output latch sat at the bottom of the stack, below the device gated by the precharge node. When clk fell, the precharge node rose and turned the upper device on, so a floating-high state node shared its charge with the discharged foot and fell from 0.70 V to 0.51 V (tt, 4 GHz). The divider still counted, but the q inverter then sat close to its threshold for the whole clk-low phase. We moved the clocked device next to state, so the foot is cut off whenever state floats. The end-of-phase droop of the last stage fell from 188 mV to 10 mV at tt and is 57 mV at ss with a 2 GHz input.

## Figure names

signoff read no figure from the first bench run, because the lines were printed with the bench name in front (`divider.ratio_fast = 16`). A command bench prints bare names (`ratio_fast = 16`), and the configuration adds the bench name.

## The first stage followed the ring's own node

The divider bench clocks the divider from a pulse with 20 ps edges, and nothing clocked it from the
ring. The ring divider bench does: the ring, the divider on tap_div and out_buffer on tap_out with
50 fF, every band with vctrl at vdd/2, from a supply ramp with no initial condition. On the divider
of four bare TSPC stages its first stage followed its clock instead of toggling at bands 15 to 31 at
ss and at 7 bands of the hot crossing (ff, 0.665 V, 125 °C), and at none at tt and ff. At ss and
band 16 tap_div rose in about 130 ps and swung from 0.018 to 0.599 V against a 0.665 V supply, and the
stage's sample node peaked at 0.47 V, so the stage never held its state through a clock phase. The
band search counts div4, so it read twice the ring's frequency at those bands.

The divider now starts with divider_buffer, two inverters that give the first stage rail-to-rail
edges. Its input has the eight fins of the stage's four clocked gates, so the ring's tap keeps its
load. The decks that load tap_div with the divider's input alone (ring tuning, the model's ring fit,
the noise runs and the buffer bench) take the buffer and the first stage. With it no band fails at
tt, ss, ff, the hot and cold crossings or either passive crossing (`signoff sim` of the ring_divider
bench, one run a case, schematic, on the cells and decks of 38fe7bc).
With doubled wire loads (0.30 fF on every local net) no band fails at ss either (the same bench with
`--at cwire=0.30e-15`).
