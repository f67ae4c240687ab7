# Operating point of the vco decks with en high

## What was seen

With `en` held high from the start (see the note on ring start-up in the first step of a vco deck), the band deck at ff_cold stopped at fine code 128 with "singular matrix". The transient had run to its end. Its log showed that dynamic and true gmin stepping had both failed on singular matrices (`xbuf.npb4`, `vbc`, `xvco.npbd1`) and that source stepping had then completed. The same deck at fine code 0 found its operating point in dynamic gmin stepping.

## Cause

With `en` high the ring has no static state, so the operating point is its metastable point, which is harder to reach than the held state of the earlier decks. The bench accepted a singular matrix only when gmin stepping completed, so an operating point found in source stepping was taken as a failure.

## Fix

A singular matrix now counts only when no completed stepping, gmin or source, follows it in the log, as in the clock bench. A deck whose operating point fails every stepping still stops the bench, and so does any "timestep too small" or aborted run.
