# Larger ck_err dummy load at ff_cold

## What was seen

With 1 fF on the vote gate outputs and 8 fF instead of 4 fF (times `cscale`) on the `ck_err` dummy output `dke`, the ff_cold lane deck (schematic, codes trained with the 4 fF dummy, mismatch seed alder, 3 ps maximum step) stopped at 6.312 ns with "Timestep too small ... trouble with node dout0" (350 CPU s, `build/try/deck_B`). The stop fell on a `ck0` rising edge that came together with a rising `ck_err` edge, the same kind of edge as the earlier stops at 5.305 ns and 10.316 ns. `dout0` was steady at the supply and only heads the list.

## Cause

The dummy is not the node that sets the stop on these edges. Its load moves the stop, and a heavier load moved it earlier on the present design. The error slicer, which evaluates on `ck_err`, is.

## Fix

The `dke` load stays at 2 fF. 0.3 fF times `cscale` on each of the error slicer latch outputs (`fp`, `fn`) lets the lane run through at ff_cold, with the dummy at 2 fF or 4 fF. See attempt 4 of the ff_cold time step attempts and the note on the error slicer latch load.
