# Planted faults

Each patch in this folder is a deliberate test bug and must never be applied to the design. The faults check of signoff applies it with `patch -p1` to a copy of the project, reruns the row that the `[[fault]]` entry names at every corner of that row, and expects the row to fail where it passes on the design.

| Patch | Block | What it changes | Row it fails | Bench |
|---|---|---|---|---|
| `freq_acq_farther_band.patch` | `freq_acq` | Keeps the band whose count is farther from the target | `logic_modules` | logic |
| `slicer_trim_bits_crossed.patch` | `slicer` | Trim bits t3 and t4 crossed at their code buffers | `offset_residual` | slicer |
| `ctle_drains_crossed.patch` | `ctle` | Drains of the input pair crossed, so the CTLE inverts the data | `ppm_hold` | model |

## CTLE drains crossed

With the drains of `Ninp` and `Ninn` crossed, the front end hands the slicers the complement of every bit. Clock recovery, offset calibration and tap adaptation work on either polarity, so the lane locks as before, but no decision after lock matches the bit sent. `ppm_hold` requires no error over 10 us after lock at each offset, so it falls from 400 to 0 ppm. The lock-time rows pass, and the stretch rows `jitter_tolerance` and `ber_margin` fail too but gate nothing.

These are model figures at tt from parameters characterised on the schematic, each from one run of `signoff sim signoff/rx_lane.toml model --corner tt` on commit 5d47d99, the faulted one on a copy of the project outside the repository with the patch applied.

| Figure | Design (`build/try/clean_tt`) | With the patch (`build/try/ctle_tt` in the copy) |
|---|---|---|
| `lock_time_long_us`, `lock_time_short_us` | 123.476, 132.656 | 123.476, 123.464 |
| Errors after lock, 18 dB channel | 0 of 80 000 | 39 688 of 80 000 |
| `held_plus_200ppm`, `held_minus_200ppm` | 1, 1 | 0, 0 |
| `ppm_held` (row `ppm_hold`, at least 200) | 400, met | 0, missed |
| `jtol_4mhz_uipp`, `margin_1e12_mv` | 0.8, 71.4 | 0, -113.5 |
| Characterisation, CPU s | 310.9 | 325.0 |

The error count is close to half the bits rather than all of them, because the model aligns the decisions to the sent pattern before counting, and no alignment fits the complement of the pattern.

The faults check reruns `ppm_hold` in the faulted copy at each of the row's four corners, with `signoff run signoff/rx_lane.toml --only =spec --items=ppm_hold -j 1`. That command, run in a copy of commit d8cf84e with the patch applied, gave `ppm_held` = 0 at tt, ss_hot and ss_cold, with 39 683 to 39 687 errors after lock on the 18 dB channel, and no value at ff_cold, where the clock deck stops (pending row `lane_ff_cold_step`). It took 966 CPU s for the four corners, 547 s on one bench at a time. The characterisation took 222.8, 247.9 and 238.5 CPU s at tt, ss_hot and ss_cold, and the three closed loops and the run at ff_cold the remaining 257 s. In that run the other decks at ff_cold still ran to their end after the clock deck had stopped. Since commit d1163f0 the characterisation stops them, and the model bench at ff_cold took 28 CPU s (`build/try/ff_cold_stop`).

Note that on the design, too, the model bench gives no figure at ff_cold, so the `ppm_hold` item stands as an error and not as a pass until the clock deck runs there. Until then the check may not count this fault as caught, although the row fails at every corner where it passes on the design.

Its entry for `signoff/rx_lane.toml`:

```toml
[[fault]]
patch = "tests/faults/ctle_drains_crossed.patch"
fails = "spec:ppm_hold"
```

Several other circuit faults were tried first and the model's rows absorbed them (`doc/notes/model-rows-absorb-faults.md`).
