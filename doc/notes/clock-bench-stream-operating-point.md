# Clock bench operating point with XSPICE streams

## What was seen

The first clock deck with XSPICE stream generators at tt (schematic, band 19, fine 113, a trial load table, on the tree before commit d7a9473) found no operating point. The transient's own solve failed in source stepping with singular matrices at `n.xdmx.xfx1.nmrn#t`, and the `op` alone that the bench then runs ended with clock nets at hundreds of volts. That deck drove each stream with a `dac_bridge` whose high level was the supply.

With the streams' level scaled by the supply, an `op` of the same deck converged in source stepping, but the transient's own operating point still failed in source stepping (`xdiv.mba`, `n.xdmx.xfdout3.nmtp#t`). The same deck with the five streams replaced by DC sources at the supply converged in the transient, and so did the deck with the streams driven by a B source that ignored the bridge. So the XSPICE devices alone, and not their levels, make the difference. None of these trials was recorded.

## Cause

Source stepping ramps every independent source but not the output of a code model, so the bridges held the demux inputs at 0.7 V while the supply was near 0 V. No cause was found for the transient's own solve, which fails with the XSPICE devices in the deck while the `op` command converges. ngspice handles the event-driven part of the transient operating point in its own loop, and the failing nodes are the model's thermal nodes and flop nodes named in the earlier notes on the clock bench operating point.

## Fix

Each stream's bridge gives a level from 0 to 1, and a B source multiplies it by `v(vdd)`, so the streams follow the supply through source stepping. Where the transient's own operating point still fails, the bench's restart solves an `op` alone, now first without gmin stepping, and starts the transient from its nodesets, as described in the bench README. In the table deck's records of commit 73fe7c6 the restart ran at tt and ff_cold, where the `op` without gmin stepping converged, and ss_hot and ss_cold found their own operating point.
