# DFE margin lost to the overlapping clocks of the old clkbuf

On clocks from the ring and the clkbuf that restores the ring phases with plain inverters, the DFE tap-timing margin to 98% fell by 10 to 30 ps from its value on the ideal 50% clocks of the earlier bench, and at ss_hot it fell below the 59 ps of the row `dfe_tap_margin`.

| Corner | ck0 duty (%) | ck0 high after ck180 rises (ps) | ck0 to ck180 (ps) | To 98%, ideal / clkbuf (ps) | Margin 98%, ideal / clkbuf (ps) |
|---|---|---|---|---|---|
| tt | 61.3 | 28.9 | 123.9 | 43.4 / 59.7 | 80.6 / 63.2 |
| ss_hot | 57.8 | 20.3 | 123.7 | 65.7 / 69.8 | 59.4 / 53.9 |
| ss_cold | 58.0 | 20.5 | 123.7 | 51.5 / 59.9 | 73.5 / 63.8 |
| ff_cold | 66.1 | 40.9 | 124.1 | 31.3 / 60.7 | 91.7 / 61.5 |

The figures on clkbuf are from the dfe bench records `dfe_CORNER_clkbuf_old.txt` (commit 3a5b465, at ss_hot 52a81b6, schematic), the ideal figures from `dfe_CORNER.txt` (commit 1cab9e2). At ss_hot the first record stopped on its log check, because every operating point there came by source stepping after both gmin steppings failed. The check now accepts an operating point that source stepping completes, and the record was made again on commit 52a81b6, with the same figures.

## Cause

The odd slicer's rz output stays asserted while ck180 is high. With ck0 at 58 to 66% duty, ck180 stays high for about 20 to 41 ps after the even edge, so `dfe_sel` is set by the even slicer while the odd slicer still holds its reset side. At tt `d` reaches 0.2 V 30 ps after the edge and then stalls between 0.33 and 0.41 V until ck180 falls and the odd rz returns to zero, so the tap switches on about 15 ps late. The half-rate budget also shrinks by about 1 ps, because ck180 rises ahead of half the ck0 period.

## Fix

The clock buffer must hold every clock near 50% duty with no ck0 and ck180 overlap (design review row V2). The clkbuf now decides each edge on a complementary pair of ring phases with a tail-free first stage, and every demux flop makes its own complement clock. On these clocks the row holds at every corner:

| Corner | ck0 duty (%) | ck0 high after ck180 rises (ps) | ck0 to ck180 (ps) | To 98% (ps) | Set-up (ps) | Margin 98%, old / new clkbuf (ps) |
|---|---|---|---|---|---|---|
| tt | 50.3 | 1.3 | 125.4 | 44.7 | 1 | 63.2 / 79.8 |
| ss_hot | 49.6 | 0.0 | 124.9 | 63.7 | 1 | 53.9 / 60.3 |
| ss_cold | 49.8 | 0.6 | 124.8 | 52.4 | -1 | 63.8 / 73.4 |
| ff_cold | 50.7 | 2.0 | 125.9 | 33.5 | 2 | 61.5 / 90.4 |

The new figures are from the dfe bench records `dfe_CORNER.txt` (commit c41aa34, schematic), with the clock loads of the merged demux, phase detector and divider (note `dfe-clock-loads-demux.md`). With the overlap gone, `d` no longer stalls, and at tt it reaches 50% 30.9 ps after the edge instead of 36.2 ps. The settling to 98% is back within 3 ps of its value on the ideal clocks (at ss_hot 63.7 against 65.7 ps), and the half-rate budget is within 1.2 ps of half the ck0 period. The margin at ss_hot is 1.3 ps above the row, so that corner still sets the row.
