# VCO bench

`vco.sh` is the `vco` bench of `signoff/rx_lane.toml`. It measures the ring's frequency at every band code and at fine codes 0, 128 and 255, and at the temperature extremes it checks that a band chosen at one extreme still reaches 4 GHz within the fine range at the other.

```
signoff sim signoff/rx_lane.toml vco --corner tt
```

## Deck

Every deck holds `vco`, `idac`, `cp` and `clkbuf` as the lane drives and loads them. The charge pump is idle in the tracking gear, as after the preamble. `vbc` comes from a 5 uA reference into a one-fin `nmos_lvt` diode, the ring phases and the current inputs carry 0.15 fF times cscale of wire load, and each slicer clock carries 8 fF (3 fF on `ck_err`). The band bits come from sources with 10 ps edges behind 1 kohm, and the fine bits are held.

Each fine code runs as its own ngspice run from its own operating point, because a fine code step disturbs the fine DAC for several nanoseconds. `en` rises from 50 to 70 ps, and the first step starts 1 ns in, once the ring has left its start-up (see the note on ring start-up in the first step of a vco deck). The band code then steps from the first band of the deck to the last. Every step waits 0.1 ns, or 0.45 ns after a change of band bit 3 or 4 and 0.2 ns after a change of bit 2, and then holds a measurement window of 1.3 periods.

| Fine code | Period that sets the window |
|---|---|
| 0 | The process plan, linear from band 0 to band 31: 0.52 to 0.28 ns at ss, 0.42 to 0.22 ns at tt and 0.34 to 0.20 ns at ff |
| 128 | The period that fine code 0 measured in the same band |
| 255 | The period that fine code 128 measured in the same band |

The process plan covers the slowest temperature and supply of the process. A higher fine code only makes the ring faster, so a window sized from the code below it holds at least 1.3 of its own periods. A band that the code below did not run, which happens only in the drift decks, steps by the process plan. A band's frequency is the mean over the whole periods between the first and last rising crossing of VDD/2 of each of the four slicer clocks in its window (`build/meas/vco_bands`).

## Drift decks

At a corner at -40 or 125 C the bench runs three more band decks from signoff's header with `.temp` and the supply changed: at the other temperature extreme (far), at the other end of the supply range, 0.665 or 0.735 V (supply), and at both (supply_far). They use the same plan and windows as the band deck. The ff decks stepped by the ss plan before, and on the ff plan their fine-0 windows at ff_cold still held 1.41 periods or more after the settling time (in the run of the record `doc/runs/vco_ff_cold.txt`). `build/meas/vco_drift` takes the band nearest 4 GHz at fine code 128 where lock is taken, and finds the fine code that reaches 4 GHz in that band where it is held. A deck where lock is taken needs only the middle code of its bands, and a deck where lock is held needs all three codes of the one band that it holds, so the lowest and highest codes run only there.

| Deck | Bands at fine 128 | Bands at fine 0 and 255 |
|---|---|---|
| far at ss | the corner's band | the same |
| supply at ss | five, from the corner's band towards the other supply's | none |
| supply_far at ss | the band chosen at the other supply | the same |
| far at ff | the corner's band and two either side | the corner's band |
| supply at ff | five, from the corner's band towards the other supply's | the same five |
| supply_far at ff | five around the far band moved by the supply's shift | the band chosen at the other supply |

ss has a corner at each temperature extreme, so each covers lock at its own temperature. ff_cold also covers lock at 125 C, and the supply deck there keeps all three codes because the band that supply_far locks in is not known before it runs. A lock table with only the middle code gives no lock fine code, and `vco_drift` prints "not measured" for it in its progress lines. The band figures need all three codes of every band, so the band deck always runs them.

## Rows

| Row | Figure | Limit | Corners |
|---|---|---|---|
| `vco_band_error` | `vco.band_error_pct` | at most 2% | all |
| `vco_band_overlap` | `vco.overlap_pct` | at least 0% | all |
| `vco_fine_over_step` | `vco.fine_over_step` | at least 1.3 | all |
| `vco_drift_room` | `vco.drift_room_codes` | at least 0 codes | ss_hot, ss_cold, ff_cold |

## Results

Every figure below is from the schematic, in the records `doc/runs/vco_CORNER.txt` of commits 387fd63 (ss_hot, ff_cold) and 9b7fe99 (tt, ss_cold), which carry the same bench.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `nearest_band` | 19 | 29 | 27 | 5 |
| `nearest_band_ghz` | 4.0389 | 4.0568 | 3.9734 | 3.9854 |
| `band_error_pct` | 0.971 | 1.419 | 0.666 | 0.365 |
| `overlap_pct` | 11.88 | 7.67 | 10.14 | 15.81 |
| `fine_range_min_pct` | 15.33 | 10.87 | 13.71 | 19.56 |
| `band_step_max_pct` | 3.03 | 3.16 | 3.30 | 2.80 |
| `fine_over_step` | 5.06 | 3.44 | 4.16 | 6.98 |
| `drift_room_codes` | not run | 34.8 | 1.6 | 77.1 |
| Record `cpu_s` | 336.4 | 449.7 | 435.2 | 478.6 |
| Record `exit_status` | 1 | 0 | 0 | 0 |

The record at tt ends with exit status 1 because `signoff sim` asks for the drift row there too, and the bench runs no drift deck at tt.

### Against the earlier bench

The earlier bench ran the three fine codes as three transients of one ngspice run, every code on the process plan, and every drift deck at all three codes of all its bands, with the ff decks on the ss plan. Its records are those of commits 609a2b6 (tt), f4c5676 (ss_hot, ss_cold) and 358a7dd (ff_cold), and runs of it at tt, ss_hot, ss_cold and ff_cold on commit 1506155, which were not recorded, gave every figure of those records to the last digit. Their band tables are compared here point by point with the tables of the records above.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `band_error_pct` | 0.972 to 0.971 | 1.405 to 1.419 | 0.663 to 0.666 | 0.359 to 0.365 |
| `overlap_pct` | 11.90 to 11.88 | 7.70 to 7.67 | 10.14 to 10.14 | 15.81 to 15.81 |
| `fine_range_min_pct` | 15.32 to 15.33 | 10.85 to 10.87 | 13.71 to 13.71 | 19.54 to 19.56 |
| `band_step_max_pct` | 3.05 to 3.03 | 3.23 to 3.16 | 3.38 to 3.30 | 2.82 to 2.80 |
| `fine_over_step` | 5.03 to 5.06 | 3.36 to 3.44 | 4.05 to 4.16 | 6.94 to 6.98 |
| `drift_room_codes` | not run | 34.8 to 34.8 | 1.7 to 1.6 | 77.1 to 77.1 |
| Largest change of a band table point | -0.057% | -0.082% | -0.089% | -0.069% |
| Simulated time, ns | 56.9 to 53.5 | 86.7 to 76.0 | 87.8 to 75.7 | 94.1 to 71.0 |

The fine-0 column of each band deck is the same deck as before and gave the same points to every digit. The other points moved by the largest change in the table or less, with a mean within 0.02%, which is about the resolution of a window of 1.3 periods on a 3 ps step (see the note on ring start-up in the first step of a vco deck). The figures that take a difference of two points, such as `band_step_max_pct`, move by up to twice that. At ss_cold the drift room stays as thin as before (1.6 codes, pending as `vco_drift_worst_position`).

## Budget

The bench is planned to cost at most 3 CPU minutes (180 CPU s) a corner, and it does not meet that. Its records took 336 to 479 CPU s a corner (record `cpu_s`), on 8 cores shared with runs of other branches at a load average of 6 to 7, against 303 to 582 CPU s in the earlier records. CPU time on a shared machine moves by 20% or more from run to run (the fine-0 deck at tt, the same deck in both, took 84.7 CPU s in a run on commit bf39b2f that was not kept and 112.5 CPU s in the record), so the simulated time in the table above is the steadier measure of the work: 6% less at tt, 12 to 14% less at ss and 25% less at ff_cold. Run side by side on the same machine, the earlier bench (commit 1506155) and this one took 486 and 399 CPU s at ss_cold, 18% less, and 543 and 402 CPU s at ff_cold, 26% less (runs that were not recorded, with the same figures as the records).

The deck holds 408 BSIM-CMG transistors. At its 3 ps maximum step it takes about 340 time points a simulated ns at 3.9 Newton iterations a point, and loading the device models takes about 80% of the CPU time, so the cost follows the simulated time, at 4 to 6 CPU s a ns with the machine's load. A looser `reltol` (2e-3 and 3e-3), a looser `abstol` and `vntol` (1e-10 A and 1e-5 V) and device bypass kept 3.78 to 3.90 iterations a point against 3.90, with no gain in CPU time, and the trapezoidal method moved band 16 at fine 128 by 0.19% (3 ns decks at tt, not recorded), so the solver options stay as they were. The step stays at 3 ps (see the note on time step collapse in the vco bench), and the simulated frequency follows the step (see the note on ring frequency and the time step).

Most of the simulated time is measurement. At ss the 96 windows of the band deck take 56 of its 64 ns, and at tt 46 of 54 ns. A window cannot be much shorter than it is, because four phases need 1.25 periods to hold a whole period of one of them, and the ring needs its 0.1 ns after each band step. The band deck alone therefore cost 261 to 369 CPU s on this machine in the runs above, and 180 CPU s a corner is out of reach while every band state at every fine code has a window of its own at this step. A start from a running ring to cut the 1 ns lead of each deck found no operating point at ss_hot and was dropped (see the note on the operating point of the vco decks with en high).

On commit c057409 the bench took 375.8 CPU s at tt beside other runs at a load average of 10 to 17 (`doc/runs/vco_tt_base.txt`). Of the band deck's 53.5 ns, 36.6 ns are windows, 14.0 ns settling after band steps and 3 ns the leads of its three runs. The windows hold 1.40 to 1.43 of their own periods, because the fine-0 windows follow the process plan and the higher codes the slower code below. Windows of exactly 1.25 periods, the least that four clocks a quarter period apart allow, would save about 8% of the deck before any margin, and no other part can go without moving the table (see the note on the vco bench CPU), so the deck was left as it is.
