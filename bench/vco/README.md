# VCO bench

`vco.sh` is the `vco` bench of `signoff/rx_lane.toml`. It measures the ring's frequency at fine codes 0 and 255 in every band and at fine code 128 in the bands around 4 GHz, and at the temperature extremes it checks that a band chosen at one extreme still reaches 4 GHz within the fine range at the other.

```
signoff sim signoff/rx_lane.toml vco --corner tt
```

## Deck

Every deck holds `vco`, `idac`, `cp` and `clkbuf` as the lane drives and loads them. The charge pump is idle in the tracking gear, as after the preamble. `vbc` comes from a 5 uA reference into a one-fin `nmos_lvt` diode, the ring phases and the current inputs carry 0.15 fF times cscale of wire load, and each slicer clock carries 8 fF (3 fF on `ck_err`). The band bits come from sources with 10 ps edges behind 1 kohm, and the fine bits are held.

Each fine code runs as its own ngspice run from its own operating point, because a fine code step disturbs the fine DAC for several nanoseconds. `en` rises from 50 to 70 ps, and the first step starts 1 ns in, once the ring has left its start-up (see the note on ring start-up in the first step of a vco deck). The band code then steps from the first band of the run to the last. Every step waits 0.1 ns, or 0.45 ns after a change of band bit 3 or 4 and 0.2 ns after a change of bit 2, and then holds a measurement window of 1.3 periods.

The band deck runs fine codes 0 and 255 over all 32 bands, and fine code 128 only around 4 GHz. Band error is the only figure that reads the middle code, and the ends locate the band that it needs.

| Fine code | Bands | Period that sets the window |
|---|---|---|
| 0 | 0 to 31 | The process plan, linear from band 0 to band 31: 0.52 to 0.28 ns at ss, 0.42 to 0.22 ns at tt and 0.34 to 0.20 ns at ff |
| 255 | 0 to 31 | The period that fine code 0 measured in the same band |
| 128 | The band whose codes 0 and 255 centre nearest 4 GHz and one band either side, or two at ff_cold, after one band that is not measured | The period that fine code 0 measured in the same band |

The process plan covers the slowest temperature and supply of the process. A higher fine code only makes the ring faster, so a window sized from fine code 0 holds at least 1.3 of its own periods. A band's frequency is the mean over the whole periods between the first and last rising crossing of VDD/2 of each of the four slicer clocks in its window (`build/meas/vco_bands`).

The middle of a band's frequencies at codes 0 and 255 lies 0.53 to 1.00% below its frequency at code 128, less than half a band step, so the band chosen from the ends is the nearest band or one beside it. `vco_bands` takes the nearest band among the bands that ran code 128, and it stops when their codes 128 do not bracket 4 GHz, because a band outside them could then be nearer. At ff_cold the far deck locks up to two bands from the corner's band, and that band is held in this table, so code 128 runs in two bands either side there. The bench stops if the far deck's band lacks code 128 in this table. The code-128 run starts one band below the bands that it measures, because the first step of a run reads up to 0.15% fast from the ring's start-up, which changed the nearest band at ss_hot.

| Figure | Codes read |
|---|---|
| `band_error_pct`, `nearest_band`, `nearest_band_ghz` | 128 in the bands that ran it |
| `nearest_band_fine_code` | 0, 128 and 255 of the nearest band |
| `overlap_pct` | 255 of each band against 0 of the band above |
| `fine_range_min_pct` | 255 less 0 of every band, over its frequency at code 128 |
| `band_step_max_pct` | 0 and 255 of adjacent bands, the larger of the two steps |
| `fine_over_step` | `fine_range_min_pct` over `band_step_max_pct` |

Where a band did not run code 128, its frequency there is taken at the mean place that code 128 holds between codes 0 and 255 in the bands that ran it. That place was 0.537 to 0.551 of the fine range over all 32 bands at tt, ss_cold and ff_cold and 0.573 to 0.581 at ss_hot in the full tables of the earlier bench, and the estimate moved `fine_range_min_pct` by 0.08% of its value or less on the waveforms at tt, ss_cold and ff_cold. The band step was the step at code 128 before. A band step adds a smaller share of the frequency at a higher fine code, so the step at code 0 was the larger of the two ends in 21 to 27 of the 31 band pairs, and the larger end step is the stricter figure (see the note on the vco bench CPU).

## Drift decks

At a corner at -40 or 125 C the bench runs three more band decks from signoff's header with `.temp` and the supply changed: at the other temperature extreme (far), at the other end of the supply range, 0.665 or 0.735 V (supply), and at both (supply_far). Each of their fine codes sizes its windows from the periods of the code below it in the same band, or from the process plan in a band that the code below did not run. The ff decks stepped by the ss plan before, and on the ff plan their fine-0 windows at ff_cold still held 1.41 periods or more after the settling time (in the run of the record `doc/runs/vco_ff_cold.txt`). `build/meas/vco_drift` takes the band nearest 4 GHz at fine code 128 where lock is taken, and finds the fine code that reaches 4 GHz in that band where it is held. A deck where lock is taken needs only the middle code of its bands, and a deck where lock is held needs all three codes of the one band that it holds, so the lowest and highest codes run only there.

| Deck | Bands at fine 128 | Bands at fine 0 and 255 |
|---|---|---|
| far at ss | the corner's band | the same |
| supply at ss | five, from the corner's band towards the other supply's | none |
| supply_far at ss | the band chosen at the other supply | the same |
| far at ff | the corner's band and two either side | the corner's band |
| supply at ff | five, from the corner's band towards the other supply's | the same five |
| supply_far at ff | five around the far band moved by the supply's shift | the band chosen at the other supply |

ss has a corner at each temperature extreme, so each covers lock at its own temperature. ff_cold also covers lock at 125 C, and the supply deck there keeps all three codes because the band that supply_far locks in is not known before it runs. A lock table with only the middle code gives no lock fine code, and `vco_drift` prints "not measured" for it in its progress lines.

## Rows

| Row | Figure | Limit | Corners |
|---|---|---|---|
| `vco_band_error` | `vco.band_error_pct` | at most 2% | all |
| `vco_band_overlap` | `vco.overlap_pct` | at least 0% | all |
| `vco_fine_over_step` | `vco.fine_over_step` | at least 1.3 | all |
| `vco_drift_room` | `vco.drift_room_codes` | at least 0 codes | ss_hot, ss_cold, ff_cold |

## Results

Every figure below is from the schematic, in the records `doc/runs/vco_CORNER.txt` of commit 34f7145.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `nearest_band` | 19 | 29 | 27 | 5 |
| `nearest_band_ghz` | 4.0383 | 4.0576 | 3.9739 | 3.9841 |
| `band_error_pct` | 0.958 | 1.439 | 0.652 | 0.398 |
| `overlap_pct` | 11.89 | 7.69 | 10.13 | 15.80 |
| `fine_range_min_pct` | 15.33 | 10.87 | 13.70 | 19.56 |
| `band_step_max_pct` | 3.10 | 3.18 | 3.40 | 2.87 |
| `fine_over_step` | 4.95 | 3.41 | 4.03 | 6.81 |
| `drift_room_codes` | not run | 34.8 | 1.6 | 77.1 |
| Record `cpu_s` | 224.6 | 362.8 | 313.6 | 430.9 |
| Record `exit_status` | 1 | 0 | 0 | 0 |

The record at tt ends with exit status 1 because `signoff sim` asks for the drift row there too, and the bench runs no drift deck at tt. At ss_cold the drift room stays at 1.6 codes, pending as `vco_drift_worst_position`.

The earlier bench ran code 128 in every band and took the band step there. Side by side with it, every figure stayed within its own resolution, and the band step rose by 0.02 to 0.11 points, so `fine_over_step` fell by 0.7 to 3.2% (see the note on the vco bench CPU, which lists both benches' figures at every corner).

## Budget

The bench is planned to cost at most 3 CPU minutes (180 CPU s) a corner, and it does not meet that. Its records took 225 to 431 CPU s a corner (record `cpu_s`), on 8 cores shared with runs of other branches at a load average of 6 to 10. Side by side on the same machine, the earlier bench (tree of commit b497bf4, runs not recorded) took 351.5, 506.4, 472.4 and 529.0 CPU s at tt, ss_hot, ss_cold and ff_cold, so the cut saves 19 to 36%. CPU time on a shared machine moves by 20% or more from run to run, so the simulated time is the steadier measure: the band deck simulates 39.7 ns instead of 53.5 ns at tt, 46.4 instead of 63.6 at ss_hot, 46.1 instead of 62.9 at ss_cold and 36.6 instead of 46.7 at ff_cold.

The deck holds 408 BSIM-CMG transistors. At its 3 ps maximum step it takes about 340 time points a simulated ns at 3.9 Newton iterations a point, and its cost follows the simulated time, at 4 to 7 CPU s a ns with the machine's load. A looser `reltol` (2e-3 and 3e-3), a looser `abstol` and `vntol` (1e-10 A and 1e-5 V) and device bypass kept 3.78 to 3.90 iterations a point against 3.90, with no gain in CPU time, and the trapezoidal method moved band 16 at fine 128 by 0.19% (3 ns decks at tt, not recorded), so the solver options stay as they were. The step stays at 3 ps (see the note on time step collapse in the vco bench), and the simulated frequency follows the step (see the note on ring frequency and the time step).

What remains is mostly measurement. The two runs over all 32 bands at codes 0 and 255 hold 64 windows and 62 band steps, about 37 of the band deck's 40 ns at tt, and a window cannot be much shorter than 1.3 periods, because four phases need 1.25 periods to hold a whole period of one of them. The drift decks take 70 to 90 CPU s at ss and about 200 CPU s at ff_cold. A start from a running ring to cut the 1 ns lead of each run found no operating point at ss_hot and was dropped (see the note on the operating point of the vco decks with en high).
