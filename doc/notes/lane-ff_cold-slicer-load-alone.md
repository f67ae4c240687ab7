# Error slicer load without the vote load at ff_cold

## What was seen

With 0.3 fF on the error slicer latch outputs and no load on the vote gate outputs, the ff_cold lane deck (schematic, the 2 fF `ck_err` dummy, codes trained with the 4 fF dummy, mismatch seed alder, 3 ps maximum step) stopped at 2.302 ns with "Timestep too small" (132 CPU s, `build/try/deck_G`). That is the time of the first stop on the vote gate edge.

## Cause

The stop at 2.302 ns is the 3-input rise of the vote NAND4 output `d1b`, which the error slicer load does not touch. Both edges must be slowed.

## Fix

The vote gate outputs keep a load, 0.15 fF times `cscale` each. With it and the error slicer load, the bench's deck ran the whole 27 ns (1291 CPU s, `build/try/deck_H`).
