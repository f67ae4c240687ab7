# Slicer testbench

`slicer.sh` is the `slicer` bench of `signoff/rx_lane.toml`. It measures the trim range of the data slicer without mismatch, and the offset that remains after calibration for each of the 16 seeds of the mismatch table. It feeds the rows offset_residual, trim_range_positive and trim_range_negative of the specification at tt, ss_hot, ss_cold and ff_cold. It then calibrates the four data and edge slicers on the summer with the IIR tap held, which feeds the project's rows iir_hold_trims, iir_hold_residual and iir_hold_trip_shift.

```
signoff sim signoff/rx_lane.toml slicer --corner tt
```

## Circuit

The slicer is clocked at 4 GHz by an inverter pair from a pulse with 15 ps edges, and its inputs come from two sources through the summer's load resistors (135 ohm times `rscale`). Its `rz_p` and `rz_n` drive a `dfe_sel`, whose other inputs rest low as the odd slicer does between its pulses, and whose `d` and `db` carry the 4 fF of the tap inputs. `q` drives the master inputs of a bbpd flop and a demux flop, drawn as the same transmission gates and inverters held transparent. The instance lines are built from the `.subckt` port lists, so a port that the bench does not know stops it.

The input common mode is the summer's own, taken from an operating point of bias, rx_term, ctle, summer and both taps at the corner. Calibration has the cal switches on and both tap weights at zero. Run has the switches off and both weights at full scale, which is the far end of the common-mode shift that the taps could cause. Where the two differ by more than 1 mV, every trip point is measured at both.

## Method

Each decision is one transient from an operating point, with one clock edge that starts to rise at 5 ps, read from `q` at 125 ps. `build/meas/slicer_trim` drives ngspice through a pipe and decides every step (`meas/README.md`). Every operating point starts from a `.nodeset` of one settled cycle at code 0, with the trim network moved to the decision's code by a ladder model, so it converges directly instead of by a gmin ramp, and the latches start every decision holding a 1.

1. The trip points at trim codes 0, +31 and -31 without mismatch give the trim range and the LSB at each common mode. `trim_positive_mv` and `trim_negative_mv` are the smaller of the two common modes.
2. The trip point at code 0 with dvt = +10 mV gives `trip_per_dvt`, which must be close to +1 for the table's sign convention to hold.
3. For each seed, `dvt` takes the `xse` value of the table (10 mV sigma). The trim is found by a binary search of the signed code at zero input towards 50% ones at the calibration common mode, as offset calibration does it, and the trip point at that code is then bisected to 0.25 mV at both common modes.
4. `residual_offset_mv` is the largest trip-point magnitude over the seeds and both common modes, and `worst_seed` its seed.

## Calibration with the IIR tap held

The second deck holds `bias`, `rx_term` with the cal switches on, `ctle`, `summer`, `dt_tap` at weight 0, `iir_tap` with every weight bit on one source and `hold` high, and the four slicers `xse`, `xso`, `xsx` and `xsy` on `sum_p` and `sum_n`, each with its own trim sources and its own clock inverter pair. `dfe_sel` loads the data slicers' rz outputs, and every `q` drives the bbpd and demux flop inputs. The taps' `d` and `db` come from inverters of the `dfe_sel` output's size, and `d` follows the even data slicer's last decision, as in the lane. The CTLE, summer, taps and slicers take the offsets of seed cedar (`SLICER_HOLD_SEED` chooses another), whose IIR tap offset of 15.3 mV is the largest in the table. The clock rises every 175 ps, stays high for 85 ps and each decision is read from `q` at 130 ps, after which `en` goes low for the rest of the period, so every decision starts with `q` and `d` at 1.

`build/meas/hold_cal` (`meas/README.md`) runs `offset_cal`'s three passes on all four slicers at once, at IIR weight 0, +63 and -63, trying each bit of the search code from the top and keeping it while the slicer decides a one. It then bisects every slicer's trip point, at the weight-0 trims under all three weights and at the trims that `offset_cal` interpolates for full weight of each sign.

The tap's steering pair (`Nfstp`, `Nfstn`) switches fully in operation, but in hold it is balanced, so its offset could set the held state that the full-weight trims take. The mismatch table has no column for that pair, so the bench applies a fixed worst case instead: a steering offset of +30 mV, 3 sigma of the specification's 10 mV, through all three passes. After the trip points, the held operating points are solved again with no steering offset and with -30 mV, as six operating points without a transient. `SLICER_STEERING_MV` sets another offset.

The first operating point at each weight and level of `d` is solved by source stepping, and every later one starts from a `.nodeset` of it with the slicers' trim networks moved to their trims, which converges in a few Newton steps (`hold_operating_points_stepped` counts those that did not).

| Figure | Meaning |
|---|---|
| `hold_trims_saturated` | Trims on a rail over the 12 of the three passes |
| `hold_tap_offset_plus_mv`, `hold_tap_offset_minus_mv` | Summer output at full weight of each sign less that at weight 0, from the passes' operating points |
| `hold_trip_shift_error_mv` | Largest difference between a slicer's trip-point shift from weight 0 to full weight at fixed trims and the tap's own offset |
| `hold_residual_zero_mv`, `hold_residual_plus_mv`, `hold_residual_minus_mv` | Largest trip-point magnitude at the trims for weight 0, +63 and -63 |
| `hold_residual_full_mv` | The larger of the last two, held to the specification's 12 mV |
| `hold_steering_error_mv` | Largest change of the tap's held offset at either full weight, at +30 or -30 mV of steering offset against none |

All four slicers decide on the same clock edge, where the lane spreads them over four phases, so each sees the others' kickback at the same instant. `SLICER_HOLD=0` runs the same calibration with the tap unheld, outside CI. The results at every corner are in the datasheet (`doc/datasheet.md`, Slicer).

## Results

These figures are from the schematic, in the records `doc/runs/slicer_CORNER.txt` on commit df613bf. The CPU time is the record's `cpu_s`, on 8 cores shared with other branches.

| Corner | Summer CM, cal and run | Trim range, + and - | LSB | Trip per dvt | Residual offset, worst seed | CPU |
|---|---|---|---|---|---|---|
| tt | 498.7 and 501.0 mV | 62.53 and 62.28 mV | 2.013 mV | 1.0 | 2.22 mV, elm | 272 s |
| ss_hot | 474.3 and 474.8 mV | 58.41 and 58.16 mV | 1.880 mV | 1.0 | 2.13 mV, maple | 228 s |
| ss_cold | 476.1 and 479.5 mV | 58.41 and 58.16 mV | 1.880 mV | 1.0 | 2.22 mV, maple | 281 s |
| ff_cold | 525.7 and 528.2 mV | 64.59 and 64.34 mV | 2.086 mV | 1.0 | 2.38 mV, willow | 246 s |

No seed saturated the trim. At ss_hot 3 of the 186 decisions ended unsettled, and none at the other corners. At ss_hot the two common modes are within 1 mV, so only the calibration common mode was measured there. The 16 `xse` offsets have an RMS of 11.7 mV. The search always ends on the lowest code whose decision is 0, so every residual is positive, and none exceeds 1.2 LSB.

Only `xse` is measured. The other slicers share its circuit, and their offsets in the table are equally within the trim range (the largest magnitude among `xse`, `xso`, `xsx` and `xsy` is 29.1 mV, pine on `xsx`).

## Budget

The bench took 272, 228, 281 and 246 CPU s at tt, ss_hot, ss_cold and ff_cold on commit df613bf (`doc/runs/slicer_CORNER.txt`), against 385, 287, 374 and 329 s for the bench of commit c057409 (`doc/runs/slicer_CORNER_before.txt`), on 8 cores shared with other branches. The same machine gives the same deck up to 40% more or less CPU time from one hour to the next, so the two benches were also run side by side at tt (`signoff sim`, not recorded): 372 s before and 245 s after, the trim search 212 and 125 s of ngspice time and the held-tap calibration 157 and 117 s. The 180 s planned for a block bench is not met (`signoff/pending`, `bench_slicer_cpu`).

Three cuts made it, with every figure unchanged except the worst seed at tt and the steering figures, which moved by under 0.2% (`doc/notes/block-benches-cpu.md`):

- Every operating point at a new trim code starts from a `.nodeset` whose trim network a ladder model moves to that code, where it took a gmin ramp of about 500 Newton steps or source stepping of about 200 before.
- The trim deck's clock rises at 5 ps instead of 20 ps, and `q` is read 120 ps after the edge as before.
- The six operating points of the steering check run without a transient.

Both parts now spend their time in the transients of the decisions, about 120 ps each, 255 in the trim search and 33 in the held-tap calibration. A larger maximum step moved the trim range by 0.6%, so it was not taken.
