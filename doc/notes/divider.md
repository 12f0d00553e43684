# Divider design notes

## Operating point of the chained stages

The first divider deck stopped at the transient's operating point ("Transient op failed", every node of the four stages at nan). A single tspc_div2 solves, but in the chain each stage clocks the next from a dynamic node that no DC path defines, so the solver found no point. The bench now starts the transient with `uic` and discards the first two div16 periods before it counts edges.

## Charge sharing in the output latch

In the first cut the clocked nmos of the output latch sat at the bottom of the stack, below the device gated by the precharge node. When clk fell, the precharge node rose and turned the upper device on, so a floating-high state node shared its charge with the discharged foot and fell from 0.70 V to 0.51 V (tt, 4 GHz). The divider still counted, but the q inverter then sat close to its threshold for the whole clk-low phase. We moved the clocked device next to state, so the foot is cut off whenever state floats. The end-of-phase droop of the last stage fell from 188 mV to 10 mV at tt and is 57 mV at ss with a 2 GHz input.

## Figure names

signoff read no figure from the first bench run, because the lines were printed with the bench name in front (`divider.ratio_fast = 16`). A command bench prints bare names (`ratio_fast = 16`), and the configuration adds the bench name.
