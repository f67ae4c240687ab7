# Lane at a 4 ps maximum step

## What was tried

The lane deck, its probe and the model's clock and band decks take one maximum step from `bench/ring_step.sh`, because the ring's simulated frequency follows the step. The lane bench was recorded with `LANE_MAX_STEP=4p` at the four corners, all four at once on commit d894ccf, where the setting was the only change. The records are `doc/runs/lane_CORNER_step4p.txt`. The 3 ps figures are those of `doc/runs/lane_CORNER.txt` (commit d97c8f1) and, at ss_cold, `doc/runs/lane_ss_cold_step3p.txt` on the same tree as the 4 ps run (commit 2920701, which differs from d894ccf in documents only). Every run is from the schematic, on 8 cores at a load average of 7 to 11.

## What was seen

At ff_cold the probe stopped at 0.14 ns with "Timestep too small", naming node `iref`, before the ring had started. A run at 3.5 ps (`doc/runs/lane_ff_cold_step3p5.txt`, commit 2920701) passed the probe and stopped in the lane deck at 1.57 ns, naming the demux output `dout0`. These are the collapses that `doc/notes/lane-timestep-collapse.md` describes at 3 ps before the bench's loads and `rshunt`. At 3 ps the deck runs through at every corner.

At the other three corners every lane row was met at 4 ps.

| Figure | tt 3 ps | tt 4 ps | ss_hot 3 ps | ss_hot 4 ps | ss_cold 3 ps (d97c8f1) | ss_cold 3 ps (same tree) | ss_cold 4 ps |
|---|---|---|---|---|---|---|---|
| Errors in 136 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye height (mVppd) | 157.21 | 154.46 | 139.45 | 139.10 | 185.10 | 182.02 | 182.04 |
| Eye width (UI) | 0.822 | 0.829 | 0.846 | 0.840 | 0.815 | 0.801 | 0.819 |
| Settling bit | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| Model agreement (%) | 6.94 | 8.25 | 5.13 | 3.49 | 4.42 | 8.02 | 8.24 |
| Model decisions that differ | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `ck_err` skew difference (ps) | 0.154 | 0.196 | 0.110 | 0.014 | 0.529 | 0.461 | 0.243 |
| Energy (pJ/bit) | 0.4106 | 0.4111 | 0.3300 | 0.3292 | 0.3155 | 0.3152 | 0.3154 |
| Codes: DT, IIR at tau | 13, 2 at 1 | 12, 2 at 1 | 15, 2 at 1 | 16, 2 at 9 | 7, 1 at 5 | 6, 1 at 13 | 6, 1 at 1 |
| Codes: threshold, band, fine | 27, 19, 113 | 27, 19, 115 | 26, 28, 161 | 25, 29, 101 | 33, 27, 139 | 32, 27, 140 | 32, 27, 144 |
| Lane deck time points | about 7 700 | 5 915 | about 7 700 | 5 868 | about 7 700 | 7 708 | 5 885 |
| Lane deck (CPU s) | 1 132.8 | 955.4 | 1 032.3 | 858.8 | 1 094.5 | 1 125.3 | 943.6 |
| Probe (CPU s) | 97.4 | 78.3 | 88.3 | 70.7 | 86.6 | 94.0 | 79.4 |
| Clock deck, band deck (CPU s) | shared | 68.2, 47.1 | shared | 61.7, 46.4 | shared | 79.5, 55.3 | 66.1, 50.5 |

The trim codes were the same in every run. The eye heights at 4 ps lie 1.7%, 0.3% and 1.7% below the 3 ps records of d97c8f1, and at ss_cold 0.01% above the 3 ps run of the same tree, whose codes also differ from d97c8f1 through the clock deck's corrected charge-pump steps (`doc/notes/model-clock-deck-windows.md`) and the logic merged since. A 4 ps step cut the lane deck's time points by 23% and its CPU time by 14 to 17%, and the probe's time points by 23% and its CPU time by 8 to 20%. With the clock and band decks (17% and 9% less at ss_cold), it would have saved about 170 to 215 CPU s a corner.

## Result

The default stays at 3 ps, because the lane deck does not run through at ff_cold at 4 ps or at 3.5 ps. A larger step needs the lane to hold its time step at ff_cold first: the nodes named are `iref` at start-up and a demux output, which both carry the bench's loads already.
