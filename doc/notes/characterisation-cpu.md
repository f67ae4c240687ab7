# Characterisation decks and the CTLE fault over their CPU plan

## What was seen

In the CI run of commit 8e24a2d the characterisation decks that the lane and model benches share took 334 to 396 CPU s a corner, the trip-point deck included. The CTLE fault reruns the model bench at tt in a copy of the project and its build, and there every deck ran again, 369 CPU s of decks against the 300 planned for the model fault, although the fault changes only `ctle` and three of the six decks hold no CTLE.

## Cause

Each deck was keyed by the whole netlist, so a change to any cell gave every deck a new key, and the fault's copy never found the decks that the spec run of tt had left in `build/characterize_shared`.

## Fix

A deck is now keyed by its own text and input files, the corner's header and only those netlist cells that it reaches (`bench/model/deck_cells.sh`). A cell is reached when the deck's files, or a cell already reached, name it, and every netlist line outside a subcircuit is kept. The clock deck reaches `bias`, `vco`, `idac`, `cp` and `clkbuf`, the taps deck `bias`, `summer` and both taps, and the decision deck `slicer` and `dfe_sel`. None of them reaches `ctle`, so the fault's copy takes them from the spec run of tt, and it reruns both front-end decks and the trip-point deck, whose netlists the fault changes. A deck's inputs are the same bytes either way, so every figure of the bench is unchanged. `tests/deck_cells_check.sh` (`make log-check`) tests the reader on small netlists, good and garbled.

## Result

The record `doc/runs/model_tt_ctle_drains_crossed.txt` is `tools/record.sh model tt ctle_drains_crossed` in a clone of commit d97c8f1 with the patch applied and the build folder of clean runs at tt copied in, as the faults check copies it. The bench took the clock, taps and decision decks from the clean run, ran the 18 and 6 dB front-end decks (51 and 44 CPU s) and the trip-point deck (98 CPU s), and took 229.8 CPU s in all, on 8 cores at a load average of about 7, against 369 s of decks in the CI run of commit 8e24a2d. It gave `ppm_held` = 0 with 39 683 errors in 80 000 bits after lock, so row `ppm_hold_tt` is still missed and the fault caught. The whole faults check was not run.

The records of the lane at the four corners and of the model at tt on commit d97c8f1 (`doc/runs/lane_CORNER.txt`, `doc/runs/model_tt.txt`) printed the same figures as those of commit 7454ea7, apart from CPU time and the count of decks taken from other runs.

## Tried and not kept

The trip-point deck solves a new operating point before each decision, and from zero every one needs source stepping. A run that solved the first one by source stepping and gave it to the deck as nodesets let the decisions at code 0 converge without stepping. The deck ran side by side with the old one in the same folders (schematic, one-off runs on 8 shared cores, not recorded):

| Corner | CPU s before | CPU s with nodesets | Source-stepped operating points |
|---|---|---|---|
| tt | 83.8 | 63.2 | 25 and 8 |
| ss_hot | 51.4 | 50.7 | 19 and 8 |
| ss_cold | 83.9 | 66.3 | 19 and 8 |
| ff_cold | 126.6 | 99.2 | 29 and 12 |

At tt and ff_cold the runs with nodesets also centred the error slicer's search at threshold +63 on 63 steps of 3.25 mV instead of 2.5 mV (the err_slicer bench measures 3.07 to 3.40 mV), which saved the six decisions of a window that widened once. That centring moved the threshold step by 0.64% at tt, within the search's resolution, but the model's `margin_1e12_mv` by 1.6% (70.25 to 71.35 mV), so it was dropped first. With the nodesets alone, every trip point moved by less than 0.0012 mV and the summer offset by less than 0.001 mV, yet in runs of the model bench on commit 2bc0709 the closed loop at ss_cold took another path through its search and locked at 135.29 us instead of 126.12 us, and the margin at ss_hot moved by 0.44%. The lock time moves by whole search steps on offsets that differ by a microvolt, so the nodesets were dropped as well.

The lane deck's source is a PWL whose corners are breakpoints. Written as a B source with a `pwl` function, which sets none, the first 4 ns of the tt lane deck took 1 370 time points instead of 1 456, but 199.9 CPU s against 203.5 s run side by side, so each point cost more. That deck was within 3% of the 1 333 points that 4 ns take at the 3 ps maximum step.

## What remains

The lane bench itself is unchanged. In the CI run of commit 8e24a2d a corner of it cost 936 to 1 088 CPU s of deck, 80 to 90 s of probe and 334 to 396 s of shared characterisation, against about 1 100 CPU s sought for the whole, and none of the cuts above touches the deck. The deck runs at the fewest time points that its 168 bits allow at the 3 ps maximum step, to within about 10%, so it comes down only with a larger step, which the model's clock and band decks would have to follow, or with fewer bits (the lane bench's README, Budget).
