# DFE bench over its CPU plan on clocks from the ring

On clocks from `vco` and `clkbuf` the dfe bench took 193 to 275 CPU s a corner, against the plan's 1.7 CPU minutes (102 s). On ideal clocks it took 74 to 83 s.

| Corner | CPU of the record (s) |
|---|---|
| tt | 192.8 |
| ss_hot | 274.9 |
| ss_cold | 224.1 |
| ff_cold | 220.9 |

The records are `dfe_CORNER_clkbuf_old.txt` (commit 3a5b465, at ss_hot 52a81b6, schematic), made one after another beside other benches on 8 cores. At ss_hot every transient finds its operating point only by source stepping, after both gmin steppings fail, which costs more there. A try run at tt on the same commit took 234 s on a more loaded machine.

The ring, its fine DAC, the idle charge pump and the clock buffer hold about as many devices as one DFE loop, and every deck must run them for about 0.8 ns before the timed edge, until the ring has settled. At tt, with the same decks on the Sparse solver (265 s in all), the parts were:

| Deck | Transients | CPU (s) |
|---|---|---|
| Clock path alone, to find the edges | 1 | 17 |
| Two loops on one ring, DT at code 63 and at weight 0 | 1 | 87 |
| Set-up: reference and bisection | 7 | 161 |

KLU took 234 s with the same figures to the printed digits, and the same set-up transients with the same clock-to-rz delays.

Two changes already cut it. Both DT weights run as two loops on one ring in one transient, which saves a second run of the ring (about 20 s). The set-up time comes from a bisection in 6 transients instead of a sweep of 18. On the ideal clocks of the earlier bench at tt the bisection gave the same 1 ps as the sweep, with the same delays at 1 and 0 ps ahead (17.72 and 19.20 ps), in 15.4 CPU s against 44.5 s.

The set-up deck is the rest. Each of its transients runs the ring from `en` for about 0.9 ns to time one edge. Ways to cut it further, not tried: time the set-up on the third ck0 rise (about 0.56 ns), where the period is within 0.5% of its final value but the edge shape already settled, or hold two slicers on ck0 with their steps at two times, so that each transient tests two leads.
