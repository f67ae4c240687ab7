# DFE bench clock loads left behind by the demux

The dfe bench holds the blocks that its decks leave out as capacitors on the clocks. The values (4.45 fF on `ck0`, 4.30 fF on `ck180`, 0.83 fF on `ck90` and `ck270`) were measured before every demux flop made its own complement clock and before the demux dummies on `ck0` and `ck90` were added. They no longer matched the lane.

`bench/blocks/clock_loads.sp` was run again at tt on the schematic of the merged demux, phase detector and divider:

| Clock | Demux (fF) | bbpd (fF) | clkdiv (fF) | Held in the bench (fF) |
|---|---|---|---|---|
| `ck0` | 6.80 | 1.17 | 0.18 | 8.15 |
| `ck180` | 5.03 | 1.28 | | 6.31 |
| `ck90` | 0.58 | 0.40 | | 0.98 |
| `ck270` | 0.47 | 0.43 | | 0.91 |

Every slicer still draws 0.54 fF. `ck0` carries more than `ck180` because the demux dummy on `ck0` is an inverter whose output swings against its gate, and the clkbuf dummy on `ck180` makes up the difference in delay.

With the old values the dfe bench at tt measured the half-rate budget 1.7 ps longer than half the ck0 period (127.68 against 126.01 ps) and showed ck0 falling 1.5 ps before ck180 rose. With the measured values it gives 125.43 ps against 126.01 ps and 1.27 ps of overlap, which agrees with the clock path testbench, where ck180 is 0.12 ps early with every real block on the clocks. The margin to 98% falls by about 2 ps. The loop's own settling moved by 0.1 ps, and the set-up time stayed at 1 ps.

The figures with the old values are from `signoff sim signoff/rx_lane.toml dfe --corner tt` on commit 1ed6e2d (margin 81.91 ps, not recorded), and those with the new values from the record `dfe_tt.txt` (commit c41aa34, margin 79.77 ps).
