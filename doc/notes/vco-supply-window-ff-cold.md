# Supply deck of the vco bench misses 4 GHz at ff_cold

## What was seen

With the redesigned `clkbuf` merged (commit 609a2b6), the vco bench at ff_cold stopped in its drift part with "the middle fine codes span 3.69308 to 3.94335 GHz, which misses the target 4 GHz". The band table at the corner (-40 C, 0.735 V) chose band 5 at 3.986 GHz. The supply deck then ran bands 3 to 7 at -40 C and 0.665 V, and none of them reached 4 GHz at fine 128. Before the merge the same deck chose band 7 there (lock at -40 C and 0.665 V in band 7, fine 132.3).

## Cause

The supply deck steps five bands centred on the band chosen at the corner. The new clock buffer loads the ring more, so at the low supply the band that lands on 4 GHz is now more than two bands above the corner's band. The `drift_room_codes` figure was not printed at ff_cold for that reason, and the row stays unmeasured there.

## Fix

None yet. The supply deck must cover the band that the low supply needs, for example by stepping from the corner's band upward when the supply is lower, or by running a second window when the nearest band sits at the edge of the first. The band figures at ff_cold were measured (`doc/runs/vco_ff_cold.txt`).
