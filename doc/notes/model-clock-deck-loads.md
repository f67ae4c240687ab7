# Model's error clock skew from a deck with other clock loads

## What was seen

The model's clock deck loaded `ck0`, `ck90`, `ck180` and `ck270` with 8 fF each, `ck_err` with 3 fF and `ck0` with 1 fF more for the divider. It gave the model a `ck_err` skew of +6.67, +8.58, +6.55 and +5.62 ps at tt, ss_hot, ss_cold and ff_cold, while the lane measured -1.33, -1.75, -1.18 and -1.07 ps on its own clocks (`ck_err_skew_ps` and `err_skew_ps` in the lane records of commit 420b939, schematic, of which `doc/runs/lane_ss_cold.txt` and `lane_ff_cold.txt` are still in place). The model's error slicer therefore sampled the summer 7 to 10 ps later than the lane's.

## Cause

In the lane `ck_err` drives the error slicer alone, about 0.8 fF, and `ck90` and `ck270` carry about 1.7 fF, while `ck0` and `ck180` carry the demux and come to about 9 and 7 fF. The clkbuf drivers and their dummy loads are sized for those loads (`clock-load-balance.md`), so the deck's 3 fF delayed `ck_err` against `ck0` by several picoseconds. The deck also took a single edge at 1.5 ns, before the ring's supply had settled.

## Fix

The clock deck and the lane's band deck include `loads.spice`, which `bench/model/clock_loads.sh` writes for the corner from the clock bench's load table and the demux and divider loads at tt (`doc/model.md`). The skew is the mean of three edges at band 16, fine 128, against the `ck0` edge within a quarter period, as `meas/clock_skew` takes it in the lane. The lane bench prints the model's skew and the magnitude of its difference from the lane's (`ck_err_skew_diff_ps`), and the project row `model_err_skew` holds it within 1 ps.

The demux and divider loads were first held at their tt values at every corner, as the dfe bench holds them. That put the model's skew at -3.31 ps at ss_hot against the lane's -1.75 ps (`doc/runs/model_ss_hot.txt` of commit e2418bc, since replaced). The model's skew moves by about 2 ps a femtofarad on `ck0`, so the loads now follow the load table's own change from tt on each clock. One-off runs of the clock deck with those loads (schematic, not recorded) gave -1.84, -1.68 and -0.58 ps at ss_hot, ss_cold and ff_cold, against -1.75, -1.18 and -1.07 ps in the lane records of commit 420b939, and the records below agree.

| Corner | Model's skew (ps) | Lane's skew (ps) | Difference (ps) | Records |
|---|---|---|---|---|
| tt | -1.21 | -1.39 | 0.18 | `doc/runs/model_tt.txt` (4ae3de9), `lane_tt.txt` (395a56f) |
| ss_hot | -1.84 | -1.74 | 0.10 | `doc/runs/model_ss_hot.txt` (5d3eaac), `lane_ss_hot.txt` (395a56f) |
| ss_cold | -1.68 | -1.15 | 0.52 | `doc/runs/model_ss_cold.txt`, `lane_ss_cold.txt` (both b5299ef) |
| ff_cold | -0.58 | -1.09 | 0.51 | `doc/runs/model_ff_cold.txt`, `lane_ff_cold.txt` (both b5299ef) |

Both are from the schematic, and the lane figures come from the same records as the row. The ring's frequencies did not move, because clkbuf isolates the ring from its loads: band 0 at fine 128 runs at 3.04295 GHz at tt with either set of loads. With the error slicer now sampling where the lane's does, the loop trained other tap codes (DT 9 and IIR 9 at tt, against 11 and 2), and the model's eye came within 4.7%, 3.9%, 7.9% and 0.1% of the lane's at tt, ss_hot, ss_cold and ff_cold, against 9.3%, 7.8%, 7.0% and 5.7% before.
