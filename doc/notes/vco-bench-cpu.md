# VCO bench CPU

## What was seen

The vco bench cost 336 to 479 CPU s a corner in its records, against the 180 s planned for a block bench. On commit c057409 it took 375.8 CPU s at tt (`doc/runs/vco_tt_base.txt`, schematic). Most of it was the band deck, which ran fine codes 0, 128 and 255 over all 32 bands in 96 measurement windows. At tt those windows took 36.6 of its 53.5 simulated ns, the settling after band steps 14.0 ns and the leads of its three runs 3 ns. The deck holds 408 transistors, and its cost follows the simulated time at the 3 ps step.

## What each figure reads

Only the band error reads fine code 128 away from the nearest band. The overlap reads code 255 of each band against code 0 of the band above, and the fine range reads codes 0 and 255 of every band over the band's frequency at code 128. The band step was read at code 128 between every pair of bands. The drift decks read code 128 of this table only to choose the lock band, and at ff_cold all three codes of the band that the far deck locks in.

## Cut

- Code 128 runs only in the band whose codes 0 and 255 centre nearest 4 GHz and one band either side, or two at ff_cold, where the far deck locks up to two bands from the corner's band. The centre of the two end codes lies 0.53 to 1.00% below code 128 in every band of the earlier bench's tables at the four corners, less than half a band step. `vco_bands` stops when the code-128 bands do not bracket 4 GHz.
- The code-128 run starts one band below the first band that it measures and drops that step. Without it (records of commits a4e6f0d and 70b96a2, in the history of `doc/runs/vco_CORNER.txt`), the first band of the run read up to 0.151% fast from the ring's start-up. At ss_hot that made band 28 (3.9469 GHz against 3.9410 GHz before) nearer 4 GHz than band 29 (4.0568 GHz), and the band error moved from 1.419 to 1.326% and the drift room from 34.8 to 82.2 codes.
- The band step is the larger of the steps at codes 0 and 255. The step at code 0 was the larger in 21 to 27 of the 31 pairs, and the largest step of the earlier tables rose from 3.03, 3.16, 3.30 and 2.80% at code 128 to 3.10, 3.17, 3.40 and 2.87% (tt, ss_hot, ss_cold, ff_cold). The mean of the two end steps would stay closer (3.03, 3.16, 3.31 and 2.79%) but falls below the code-128 step at ss_hot and ff_cold, so the larger one was kept. In single band pairs the larger end step is up to 0.04 points below the code-128 step, which is within a step's resolution.
- A band without code 128 takes its frequency there, for the fine range, at the mean place of code 128 between codes 0 and 255 in the bands that ran it. That place is 0.537 to 0.551 at tt, ss_cold and ff_cold and 0.573 to 0.581 at ss_hot over all 32 bands of the earlier tables, so it is taken at each corner from its own bands.
- Code 255 now sizes its windows from the periods of code 0, because code 128 no longer runs in every band, so its windows are about 9% longer than before.

That takes 29 windows out of 96 at tt (27 at ff_cold), less the one step that leads the code-128 run. The drift decks are unchanged. At ff_cold the supply deck could run its end codes only in the band that supply_far locks in, once that deck has run, which would save about 4.6 ns there. It was not tried.

## Side by side

The earlier bench (tree of commit b497bf4, runs not recorded) and the new one ran two at a time, on 8 cores shared with runs of other branches at a load average of 6 to 10. The new bench's figures are its records `doc/runs/vco_CORNER.txt` of commit 34f7145. All figures are schematic. The earlier bench gave the same figures as its records of commits 387fd63 and 9b7fe99 to every digit.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ss_cold before | ss_cold after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|---|
| `nearest_band` | 19 | 19 | 29 | 29 | 27 | 27 | 5 | 5 |
| `nearest_band_ghz` | 4.03886 | 4.03832 | 4.05676 | 4.05757 | 3.97335 | 3.97390 | 3.98540 | 3.98410 |
| `band_error_pct` | 0.9714 | 0.9579 | 1.4190 | 1.4392 | 0.6661 | 0.6525 | 0.3649 | 0.3976 |
| `nearest_band_fine_code` | 114.0 | 114.2 | 100.1 | 99.7 | 141.3 | 141.0 | 132.9 | 133.4 |
| `overlap_pct` | 11.885 | 11.889 | 7.667 | 7.686 | 10.141 | 10.135 | 15.815 | 15.799 |
| `fine_range_min_pct` | 15.334 | 15.334 | 10.873 | 10.869 | 13.713 | 13.703 | 19.563 | 19.564 |
| `band_step_max_pct` | 3.029 | 3.099 | 3.163 | 3.184 | 3.295 | 3.403 | 2.802 | 2.871 |
| `fine_over_step` | 5.063 | 4.948 | 3.438 | 3.414 | 4.162 | 4.027 | 6.982 | 6.814 |
| `drift_room_codes` | not run | not run | 34.79 | 34.79 | 1.57 | 1.57 | 77.05 | 77.05 |
| Band deck measured windows | 96 | 67 | 96 | 67 | 96 | 67 | 96 | 69 |
| Band deck simulated ns | 53.5 | 39.7 | 63.6 | 46.4 | 62.9 | 46.1 | 46.7 | 36.6 |
| Band deck CPU s | 348.6 | 222.4 | 406.8 | 275.0 | 385.0 | 241.5 | 330.5 | 234.6 |
| Bench CPU s | 351.5 | 224.6 | 506.4 | 362.8 | 472.4 | 313.6 | 529.0 | 430.9 |

The code-0 points are the same to every digit, because that run did not change. The code-255 points moved by 0.036 to 0.076% at most at each corner, with a mean within 0.016%, because their windows are longer. The code-128 point of the nearest band moved by -0.013, +0.020, +0.014 and -0.033% (tt, ss_hot, ss_cold, ff_cold), and no code-128 point by more than 0.068%. A table point resolves about 0.09%, the largest change of a point between two window lengths of the same band (see the VCO bench README). A figure of two points resolves about twice that: 0.09 points for the band error, 0.18 points for the overlap and for a band step of about 3%, and 1.3% of its value for a fine range of 14%. Every figure stayed within that of its earlier value. The band error moved by 0.033 points or less, the overlap by 0.019 points or less and the least fine range by 0.07% of its value or less. `band_step_max_pct` rose by 0.02 to 0.11 points and `fine_over_step` fell by 0.7 to 3.2%, which is within the 6% that a step of two points resolves, and in the stricter direction. The drift room is the same to every digit, because it is read in the drift decks, and the nearest band is the same at every corner.

## CPU

Side by side, the bench took 36% less CPU at tt, 28% less at ss_hot, 34% less at ss_cold and 19% less at ff_cold, where the drift decks take about 200 CPU s that this change did not touch. The band deck simulates 22 to 27% less. CPU time on a shared machine moves by 20% or more from run to run, so the simulated time is the steadier measure.

The records on commit 34f7145 took 224.6, 362.8, 313.6 and 430.9 CPU s at tt, ss_hot, ss_cold and ff_cold, which is still over the 180 s planned. The two runs over all 32 bands at codes 0 and 255 hold 64 windows of at least 1.25 periods and 62 band steps, about 37 of the band deck's 40 ns at tt, so the band deck alone cannot reach 180 CPU s a corner at this time step.
