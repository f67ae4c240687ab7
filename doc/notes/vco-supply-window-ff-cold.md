# Supply deck of the vco bench misses 4 GHz at ff_cold

## What was seen

With the redesigned `clkbuf` merged (commit 609a2b6), the vco bench at ff_cold stopped in its drift part with "the middle fine codes span 3.69308 to 3.94335 GHz, which misses the target 4 GHz". The band table at the corner (-40 C, 0.735 V) chose band 5 at 3.986 GHz. The supply deck then ran bands 3 to 7 at -40 C and 0.665 V, and none of them reached 4 GHz at fine 128. Before the merge the same deck chose band 7 there (lock at -40 C and 0.665 V in band 7, fine 132.3).

## Cause

The supply deck steps five bands centred on the band chosen at the corner. The new clock buffer loads the ring more, so at the low supply the band that lands on 4 GHz is now more than two bands above the corner's band. The `drift_room_codes` figure was not printed at ff_cold for that reason, and the row stays unmeasured there.

## Fix

The supply deck now steps the five bands on the side that the other supply moves the ring to: from the corner's band upward when the other supply is lower, downward when it is higher. At ff_cold it then found band 8 at -40 C and 0.665 V, but the last deck, at 125 C and 0.665 V, stepped bands 6 to 10 around that band and missed 4 GHz again, because 125 C moves the ring one band the other way (`doc/runs/vco_ff_cold_far_window.txt`). The temperature and supply shifts add, so the last window is centred on the far deck's band moved by the supply's shift. The bench then ran through at ff_cold with 77.1 fine codes of drift room in band 8 (`doc/runs/vco_ff_cold.txt`, commit 358a7dd, 581.9 CPU s on a loaded machine). The ss corners step a single band in their last deck and are not changed by it.
