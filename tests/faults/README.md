# Planted faults

Each patch in this folder is a deliberate test bug and must never be applied to the design. The faults check of signoff applies it with `patch -p1` to a copy of the project, reruns the row that the `[[fault]]` entry names at every corner of that row, and expects the row to fail where it passes on the design. Each circuit fault names a project row at tt beside the locked row, so that its rerun costs one bench at one corner. The locked rows still hold every corner in the spec check.

| Patch | Block | What it changes | Row it fails | Bench |
|---|---|---|---|---|
| `freq_acq_farther_band.patch` | `freq_acq` | Keeps the band whose count is farther from the target | `logic_modules` | logic |
| `slicer_trim_bits_crossed.patch` | `slicer` | Trim bits t3 and t4 crossed at their code buffers | `offset_residual_tt` | slicer |
| `ctle_drains_crossed.patch` | `ctle` | Drains of the input pair crossed, so the CTLE inverts the data | `ppm_hold_tt` | model |

The faults run in the order of `signoff/rx_lane.toml`, longest first: the CTLE fault (the model bench at tt, about 230 CPU s before the forced band-move runs, which add about 50), the logic fault (the logic bench, about 220 CPU s) and the trim fault (the slicer bench at tt, about 175 CPU s).

Both circuit faults were run at tt on commit 4e14737 with `signoff sim signoff/rx_lane.toml BENCH --corner tt` in a copy of the project with the patch applied, outside the repository. The trim fault gave `residual_offset_mv` = 17.72 mV at seed 15 (row `offset_residual_tt`, at most 12, missed; 209 CPU s). On commit df613bf, where the trim decisions start from a ladder-model guess, the patch still applied (`git apply --check`) and the same run gave 17.72 mV at seed 15 again, against 2.22 mV without the patch, in 173 CPU s of simulation (`bench_cpu_s`). The held-tap calibration of that run stopped at its second solved operating point, because the crossed bits put the trim network 696 mV from the ladder model, so its rows had no figures. The CTLE fault gave `ppm_held` = 0 with 39 688 errors in 80 000 bits after lock on the 18 dB channel (row `ppm_hold_tt`, at least 200, missed), while both lock-time rows were met.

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

Until commit 4e14737 this fault named the locked row `ppm_hold`, so the faults check reran the model bench at all four corners. In a copy of commit d8cf84e that took 966 CPU s, and `ppm_held` was 0 at tt, ss_hot and ss_cold. It now names `ppm_hold_tt` and reruns the model bench at tt alone.

The characterisation decks are keyed by the netlist cells that they reach (`doc/model.md`), and the faults check copies the build folder with the project, so the copy takes the clock, taps and decision decks from the spec run of tt and reruns only the two front-end decks and the trip-point deck, which reach `ctle`. `tools/record.sh model tt ctle_drains_crossed` in a clone of commit d97c8f1 with the patch applied and the build folder of a clean run copied in gave `ppm_held` = 0 with 39 683 errors in 80 000 bits after lock (row `ppm_hold_tt` missed), in 229.8 CPU s, 192.5 s of them in the three decks, on 8 cores at a load average of about 7 (`doc/runs/model_tt_ctle_drains_crossed.txt`). The whole faults check was not run.

Its entry for `signoff/rx_lane.toml`:

```toml
[[fault]]
patch = "tests/faults/ctle_drains_crossed.patch"
fails = "spec:ppm_hold_tt"
```

Several other circuit faults were tried first and the model's rows absorbed them (`doc/notes/model-rows-absorb-faults.md`).
