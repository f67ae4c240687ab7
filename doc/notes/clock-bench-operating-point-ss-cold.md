# Clock bench operating point at ss_cold

## What was seen

The clock bench at ss_cold (schematic, band 27, fine 119, commit a72935a) found no operating point. With gmin stepping skipped (`gminsteps=0`), source stepping failed, and the transient operating point then met singular matrices at the thermal node of a flop in the odd-stream generator (`n.xgo.x7.nmrn#t`) and at `xdmx.xab`, and stopped with "Timestep too small; initial timepoint: trouble with node iref". The bench failed after 24.7 CPU s (`doc/runs/clock_ss_cold_gminsteps0.txt`). The same options converged at tt, ss_hot and ff_cold.

With gmin stepping allowed, the transient's own operating point still failed: dynamic and true gmin stepping and then source stepping all failed (`doc/runs/clock_ss_cold_gminsteps.txt`, commit c095449). An `op` alone of the same deck, with gmin stepping allowed, failed both gmin steppings and then completed source stepping.

## Cause

No cause in the circuits was found. Every flop and latch of the deck has one state while `en` is low, and the singular nodes are the self-heating nodes of the device model, as in the note on the bbpd operating point at ss_cold.

## Fix

The bench keeps `gminsteps=0`, as the lane does. When the transient finds no operating point, it solves an `op` alone with gmin stepping, writes the node voltages with `wrnodev`, and runs the transient again with them as `.nodeset` lines. The transient then solves its own operating point from that guess (on the ss_cold deck the transient's solve took under 3 CPU s) and starts from it, so no node is forced. The corners whose transient converges on its own run as before.

Later, at the lane's present ss_cold codes (band 27, fine 140), the transient found its own operating point (`doc/runs/clock_ss_cold_full.txt`, commit f826c83), so the restart did not run. It stays for decks that need it.
