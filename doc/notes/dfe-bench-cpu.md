# DFE bench over its CPU plan on clocks from the ring

On clocks from `vco` and `clkbuf` the dfe bench took 193 to 275 CPU s a corner, against the plan's 1.7 CPU minutes (102 s). On ideal clocks it took 74 to 83 s. After the cuts below it takes 139 to 200 s, which is still over the plan.

| Corner | Before, old clkbuf (s) | After (s) | Clock deck (s) | Loop deck (s) | Set-up search (s) |
|---|---|---|---|---|---|
| tt | 192.8 | 200.1 | 21.4 | 83.7 | 92.7 |
| ss_hot | 274.9 | 195.5 | 19.0 | 90.4 | 84.0 |
| ss_cold | 224.1 | 139.9 | 21.5 | 58.7 | 57.3 |
| ff_cold | 220.9 | 139.0 | 14.7 | 57.8 | 64.9 |

The figures before are from the records `dfe_CORNER_clkbuf_old.txt` (commit 3a5b465, at ss_hot 52a81b6), and the figures after from `dfe_CORNER.txt` (commit c41aa34), all on the schematic, made one after another beside other benches on 8 cores. The load of the machine moves these figures by more than the cuts do. At tt the loop deck, which did not change, took 62 to 85 s in four runs. Run one after the other at tt on the same circuits and clock loads (`signoff sim`, not recorded), the bench with the bisection took 244.0 CPU s and this one 142.6 s (12.7 s clock, 62.4 s loop, 67.3 s set-up), both with a margin to 98% of 79.77 ps and a set-up time of 1 ps.

## Where the time goes

The ring, its fine DAC, the idle charge pump and the clock buffer hold 416 devices, and every deck must run them for about 0.8 ns before the timed edge, until the ring has settled. A data slicer with its `dfe_sel` holds 113 devices and one DFE loop about 360. The cost of a deck follows its device count times its simulated time closely. The bench had three parts:

| Deck | Before | After |
|---|---|---|
| Clock path alone, to find the edges | 1 transient | 1 transient |
| Two loops on one ring, DT at code 63 and at weight 0 | 1 transient | 1 transient |
| Set-up time | 7 transients of one slicer (reference, then a bisection) | 2 transients of four slicers (reference and three leads in each) |

## Cuts

The set-up time comes from a k-ary search with three slicers under test in each transient, beside the settled reference, instead of a bisection with one. The first round tests the leads around the set-up times found so far, and at every corner the search ended after its second round. At tt on the same circuits it gave the same set-up time as the bisection (1 ps). The bisection measured clock-to-rz delays of 18.36 ps at 1 ps and 20.16 ps at 0 ps. The search measured 18.45 ps at 1 ps, and a trial with three uniform rounds 18.35 and 20.17 ps, so the four slicers on `ck0` move the delays by under 0.1 ps. That trial took 109 CPU s for its set-up part, against 57 to 93 s for two rounds at the four corners.

`en` rises 40 ps earlier in every deck, which shortens each transient by that much and moves every edge with it. The loop figures at tt were equal to the printed digits.

## What was not done

- The third ck0 rise cannot be timed instead of the fourth. At tt the period after it is 0.25% shorter than the next one, and the bench's own check allows 0.2%.
- The set-up slicers could ride in the loop deck and save one run of the ring. They would then run through the loop's 630 ps of settling, which costs about as much as the ring they save, and their edge would no longer be the one the later rounds are placed on.

The loop deck is now the largest part, and its length is set by the 0.8 ns ring start and the 430 to 630 ps window in which the tap's final step is averaged. The plan's 102 s a corner cannot be met while every deck starts its own ring.

The clock deck was later dropped, because the loop deck now finds its own edges in its run ([CPU of the slicer, error slicer, summer and dfe benches](block-benches-cpu.md)).
