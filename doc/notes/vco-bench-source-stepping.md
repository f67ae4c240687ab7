# Operating point of the vco supply deck at ff_cold

## What was seen

Once every fine code ran as its own ngspice run with its own log, the vco bench at ff_cold stopped in the supply deck (-40 C, 0.665 V, bands 5 to 9) at fine code 0 with "singular matrix". The log showed that dynamic and true gmin stepping had failed and that source stepping had completed, and the transient had run to its end (`doc/runs/vco_ff_cold_source_stepping.txt`, commit 6e79915).

## Cause

The operating point of that deck converges only in source stepping. The bench accepted a singular matrix only when the log also said "gmin stepping completed". While the three fine codes shared one log, the later two transients completed dynamic gmin stepping, so the first one passed that check although it had never met it.

## Fix

A singular matrix now counts only when no completed stepping, gmin or source, follows it in the same log, as in the clock bench. A run whose operating point fails every stepping still stops the bench, and so does any aborted run or "timestep too small".
