# Lane probe without an operating point at one error threshold code

## What was seen

`make monitor-lane` runs the lane bench at tt with the error threshold replaced by codes just inside and just outside the monitor's edges. With the trained codes of tt (band 19, fine 113, DT +13, IIR +2 at tau 1, trims -4, +4, +4, -5) and the threshold at port code 22, the start-phase probe deck stopped at its first time point with "Timestep too small; initial timepoint: trouble with node iref", and the bench exited before the full deck (schematic, `doc/runs/lane_tt_margin_upper_in.txt`, commit 8b5f1f7). The last Newton iterate was far off on every node of the lane, so the node named is only the first of the list. The same deck at code 23, which differs in bit 0 of the threshold alone, found its operating point and ran on (`doc/runs/lane_tt_margin_upper_out.txt`), as the plain lane bench does at the trained code 27.

## Cause

Not found. A code bit only switches a leg of the error slicer's threshold ladder, and the error slicer's hold latch has one DC state while `en` is low, so no bistable loop of the error slicer explains it. The deck's operating point is reached by the transient's own initial solution with `gminsteps=0`, and this result suggests that its convergence at tt depends on small changes of the DC state.

## Fix

None yet. The run is kept as a failed record, and the inside point of the upper edge was run again one code further in, at code 21, where the probe and the lane deck ran and the lane made 0 errors in 136 bits (schematic, `doc/runs/lane_tt_margin_upper_in2.txt`, commit 401525b). A lane deck whose operating point depends on a DAC code can fail the same way at any corner on a code that the logic trains, so the operating point of the probe and lane decks should be checked over the error threshold codes before this deck is trusted at other codes.
