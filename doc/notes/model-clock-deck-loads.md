# Model's error clock skew from a deck with other clock loads

## What was seen

The model's clock deck loaded `ck0`, `ck90`, `ck180` and `ck270` with 8 fF each, `ck_err` with 3 fF and `ck0` with 1 fF more for the divider. It gave the model a `ck_err` skew of +6.67, +8.58, +6.55 and +5.62 ps at tt, ss_hot, ss_cold and ff_cold, while the lane measured -1.33, -1.75, -1.18 and -1.07 ps on its own clocks (`ck_err_skew_ps` and `err_skew_ps` in `doc/runs/lane_CORNER.txt`, commit 420b939, schematic). The model's error slicer therefore sampled the summer 7 to 10 ps later than the lane's.

## Cause

In the lane `ck_err` drives the error slicer alone, about 0.8 fF, and `ck90` and `ck270` carry about 1.7 fF, while `ck0` and `ck180` carry the demux and come to about 9 and 7 fF. The clkbuf drivers and their dummy loads are sized for those loads (`clock-load-balance.md`), so the deck's 3 fF delayed `ck_err` against `ck0` by several picoseconds. The deck also took a single edge at 1.5 ns, before the ring's supply had settled.

## Fix

The clock deck and the lane's band deck include `loads.spice`, which `bench/model/clock_loads.sh` writes for the corner from the clock bench's load table and the demux and divider loads at tt (`doc/model.md`). The skew is the mean of three edges at band 16, fine 128, against the `ck0` edge within a quarter period, as `meas/clock_skew` takes it in the lane. The lane bench prints the model's skew and the magnitude of its difference from the lane's (`ck_err_skew_diff_ps`), and the project row `model_err_skew` holds it within 1 ps.

At tt the model's deck now gives -1.21 ps (`doc/runs/model_tt.txt`, commit 4ae3de9, schematic), 0.12 ps from the lane's -1.33 ps of commit 420b939. The ring's frequencies did not move, because clkbuf isolates the ring from its loads: band 0 at fine 128 runs at 3.04295 GHz with either set of loads.
