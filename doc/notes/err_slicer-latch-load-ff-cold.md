# Error slicer latch load at ff_cold

## What was seen

With the vote gate outputs loaded, the lane at ff_cold lost its time step on `ck0` rising edges that came together with a `ck_err` rising edge, one in four. On the earlier design the stop was at 5.305 ns and, with 4 fF on the `ck_err` dummy, at 10.316 ns. On the present design, with 1 fF on the vote outputs and 8 fF on the dummy, the stop was at 6.312 ns. The error slicer evaluates on `ck_err`, and its input pair drains and latch outputs are among the fastest nodes on that edge.

## Cause

The stop was not tied to a single node. With a load on the error slicer latch outputs, no stop of this kind came within the 27 ns deck in any of the four runs made, while a larger dummy load only moved the stop.

## Fix

Each latch output of the error slicer (`fp`, `fn`) carries 0.3 fF, scaled by `cscale`. Lane decks at ff_cold (schematic, 3 ps maximum step, mismatch seed alder) then ran the whole 27 ns with 1 fF, 0.3 fF or 0.15 fF on the vote outputs and 2 fF or 4 fF on the dummy (1165 to 1291 CPU s each). See attempt 4 of the ff_cold time step attempts.

## Cost

The load slows regeneration. The threshold testbench (`bench/blocks/slicer_err.sp`) was run as it stands, and a clock to q deck with the same clock buffer, input network, code 0 and a 2 fF output load stepped the input between +OD and -OD on successive clocks. Runs are in `build/try/errsl/` (schematic).

| Corner | Clock to q, 20 mV (fall, rise) | Clock to q, 2 mV (fall, rise) | Threshold step a code | Threshold at code 0 |
|---|---|---|---|---|
| tt, bare | 40.2 ps, 34.3 ps | 46.3 ps, 39.6 ps | 1.975 mV | -0.33 mV |
| tt, loaded | 45.2 ps, 39.2 ps | 53.9 ps, 46.8 ps | 2.014 mV | -0.33 mV |
| ss_hot, bare | 60.2 ps, 52.3 ps | 68.9 ps, 59.9 ps | 1.867 mV | -0.33 mV |
| ss_hot, loaded | 68.8 ps, 60.9 ps | 82.0 ps, 72.4 ps | 1.910 mV | -0.33 mV |
| ss_cold, bare | 52.3 ps, 45.1 ps | 60.8 ps, 52.6 ps | 1.795 mV | -0.28 mV |
| ss_cold, loaded | 60.3 ps, 53.0 ps | 73.5 ps, 64.7 ps | 1.842 mV | -0.28 mV |
| ff_cold, bare | 27.7 ps, 23.2 ps | 32.0 ps, 26.9 ps | 2.045 mV | -0.31 mV |
| ff_cold, loaded | 30.4 ps, 25.8 ps | 36.0 ps, 30.8 ps | 2.081 mV | -0.31 mV |

The offset does not move: the threshold at code 0 is the same to 0.01 mV with and without the load, and a +10 mV pair offset still moves it by 9.68 to 9.73 mV. The threshold step a code grows by 1.8% to 2.6%, so code 63 reaches 131.1 mV instead of 128.8 mV at ff_cold. The demux takes the error decision on `ck270`, 187.5 ps after `ck_err`.
