# Error slicer testbench

`err_slicer.sh` is the `err_slicer` bench of `signoff/rx_lane.toml`. It measures the threshold DAC of the error slicer at every code, without mismatch, and feeds the project rows `err_thr_full_scale` and `err_thr_settle` at tt, ss_hot, ss_cold and ff_cold.

```
signoff sim signoff/rx_lane.toml err_slicer --corner tt
```

## Circuit

The threshold is a signed 7-bit code, magnitude on `h0` to `h5` and sign on `h6`. Two R-2R ladders of 115k and 230k, each leg driven by its own 3/4-fin inverter, set the two threshold gates to 64+k and 64-k LSBs of vdd. Each gate is pulled towards the summer's common mode by 154k from `in_p` and from `in_n` and towards vdd by 174k, which puts the gate near the input pair's common mode and passes 0.315 of the ladder. The gate sees about 36 kOhm on its 20 fF.

The error slicer sits on the summer's load resistor (135 ohm times `rscale`) at the summer's own common mode in run, taken from an operating point of bias, rx_term, ctle, summer and both taps at full weight, as the slicer bench takes it. Its `q` drives the master input of a demux flop. `ck_err` comes from a copy of the `clkbuf` path that makes it in the lane: the NAND of the restored phase and `en_err`, the 2/3-fin driver, and the 22-fin dummy inverter with its 4.4 fF. The phase is high for 123.5 ps, which is the least `ck0` duty in the clock bench's records (49.40% at ss_hot), so every decision gets the shortest evaluation that the lane gives. The instance line is built from the `.subckt` port list, so a port that the bench does not know stops it.

## Method

`build/meas/err_threshold` drives ngspice through a pipe (`meas/README.md`).

1. The gate difference `gtp - gtn` is taken from an operating point at each of the 127 codes. `en` is low at the operating point, so the output latch has one state. Code 0 is solved by source stepping, and every other operating point, the decisions' included, starts from a `.nodeset` of it with the threshold network moved to its code by a ladder model (`meas/README.md`).
2. Trip points are found by bisection of single decisions to 0.1 mV, at codes 0, 63, -63, 32 and -32. Each decision is a transient from the operating point with one `ck_err` edge, read from `q` at 200 ps. The window of code 63 starts from its gate difference, and the others from the ratio found at code 63. A positive code must raise the threshold, or the search of code 63 fails.
3. The threshold of every code is its gate difference mapped through the measured trip points, linear between the two nearest. `threshold_step_mv` is the slope of a straight line fitted to all 127 codes, and the non-linearity is taken against that line.
4. The settling transient steps the code from 0 to 32 at 1 ns and to 16 at 10 ns, with `ck_err` at 1 GHz as the lane clocks it and the input 20 mV below the threshold of code 0. Each settling time runs from the code edge until the gate difference last leaves half an LSB (half of `gate_step_mv`) of that code's operating point, within a 9 ns window. A step that has not settled prints the window and `threshold_settled = 0`.

The error slicer's own supply is a separate source, and `static_current_ua` is its largest current over the 127 operating points.

## Figures

| Figure | Meaning |
|---|---|
| `full_scale_positive_mv`, `full_scale_negative_mv` | Trip point at code 63, and minus the trip point at code -63 |
| `full_scale_mv` | The smaller of the two, held by `err_thr_full_scale` |
| `threshold_code0_mv` | Trip point at code 0 |
| `threshold_step_mv` | Slope of the fitted line, mV a code |
| `threshold_dnl_lsb`, `threshold_dnl_code` | Worst differential non-linearity and the upper code of that step |
| `threshold_inl_lsb`, `threshold_inl_code` | Worst distance from the fitted line and its code |
| `gate_step_mv`, `trip_per_gate` | Gate difference a code, and trip point over gate difference at code 63 |
| `settle_to_code32_ns`, `settle_to_code16_ns` | Settling of each step, and `_residual_mv` the gate difference at the window's end less the operating point |
| `threshold_settle_ns` | The longer of the two, held by `err_thr_settle` |
| `decisions`, `unsettled_decisions` | Transients run, and those whose `q` ended between 10% and 90% of vdd |
| `ngspice_cpu_s`, `bench_cpu_s` | CPU of the pipe's ngspice, and of every simulation in the bench |

The bench writes `threshold_step.txt` (step, code 0 and both full scales as `name = value` lines) and `codes.txt` (gate difference and threshold of every code) into its run folder. To measure the same threshold in another netlist, write a deck with the same source names and pass its instance path, for example `err_threshold --deck lane.sp --vdd 0.7 --cm 0.5 --instance xlane.xerr --inputs vip,vin --code-prefix vh --log ngspice.log --step-out threshold_step.txt`. `--settle-wave` is optional.

The model does not read this bench's step. Its characterisation measures the step again in the lane's own cells, with the mismatch offsets of the lane's seed, from the trip points at codes 0 and +63 (`bench/model/trips.sp`, `doc/model.md`). On commit 7454ea7 that gave 3.349, 3.188, 3.142 and 3.520 mV a code at tt, ss_hot, ss_cold and ff_cold (`doc/runs/model_CORNER.txt`), 1.3 to 3.6% above this bench's straight-line fit of 3.285, 3.148, 3.072 and 3.397 mV (`doc/runs/err_slicer_CORNER.txt`, commit 433b8e2). Both are from the schematic. The two differ in method, two end codes against a fit through all 127, and in the input common mode, which the lane's seed offsets move. How much of the difference each accounts for was not measured.

## Rows

| Row | Figure | Limit |
|---|---|---|
| `err_thr_full_scale` | `err_slicer.full_scale_mv` | at least 180 mV |
| `err_thr_settle` | `err_slicer.threshold_settle_ns` | at most 8 ns |

The full scale must reach past the error slicer's own offset, which no trim removes (-11.8 to +31.3 mV over the mismatch table), by the 122 mV that the lower inner edge needs at ss_cold. The logic decides 8 words (16 ns) after it changes the code, so the threshold must settle in half of that.

## Results

Every figure below is from the schematic, in the records `doc/runs/err_slicer_CORNER.txt` on commit df613bf. The CPU time is the record's `cpu_s`, on 8 cores shared with other branches. The records of commits af3bb2f and 433b8e2 gave the same figures.

| Corner | Summer CM in run | Full scale + and - | Step | Worst DNL | Worst INL | Settling 0 to 32, 32 to 16 | Static current | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 501.0 mV | 207.3 and 207.3 mV | 3.285 mV | 0.014 LSB | 0.10 LSB | 3.21 and 2.64 ns | 12.2 uA | 61.1 s |
| ss_hot | 474.8 mV | 198.6 and 198.6 mV | 3.148 mV | 0.047 LSB | 0.07 LSB | 4.45 and 3.77 ns | 10.1 uA | 59.0 s |
| ss_cold | 479.5 mV | 193.8 and 193.9 mV | 3.072 mV | 0.037 LSB | 0.10 LSB | 4.44 and 3.77 ns | 9.7 uA | 62.9 s |
| ff_cold | 528.2 mV | 214.8 and 214.8 mV | 3.397 mV | 0.031 LSB | 0.23 LSB | 2.19 and 1.70 ns | 16.0 uA | 68.7 s |

The trip point at code 0 is within 0.1 mV of zero at every corner, and no decision ended unsettled. The worst DNL is always the step from code -1 to code 0, where the sign changes. At ss_cold the full scale leaves 13.8 mV above the row, which is 4.5 codes. Against the largest offset of the table (+31.3 mV, seed maple) the calibrated zero sits near code -10, and 53 codes (163 mV) remain towards the lower edge. With `ck_err` running, the gate difference at the end of each settling window is within 0.09 mV of its operating point at every corner, so the kickback of the evaluations leaves no offset that matters.

## Budget

The bench took 61.1, 59.0, 62.9 and 68.7 CPU s at tt, ss_hot, ss_cold and ff_cold on commit df613bf, against 83.0, 61.2, 76.3 and 76.8 s for the bench of commit c057409 (`doc/runs/err_slicer_CORNER_before.txt`), both on 8 cores shared with other branches, where 60 s are aimed at. The pipe's ngspice took 39 to 44 CPU s of it (`ngspice_cpu_s`), against 39 to 56 s, and the settling transient and the common-mode deck about 20 s. Side by side at tt, at the same time on the same cores, the old bench took 83.0 CPU s and this one 66.1 s (`signoff sim`, not recorded). The 127 operating points and the 35 decisions no longer go through source stepping one by one, and the figures stayed within 0.07% (`doc/notes/block-benches-cpu.md`). Each decision's transient of 200 ps is now most of the pipe's time.

## Not covered

The bench runs without mismatch, so it does not find the zero-trip code that offset calibration must set for the error slicer's own offset. `ck_err` comes from a copy of its `clkbuf` driver, not from `clkbuf` on the ring. The lane and model records in `doc/runs/` ran on the earlier threshold DAC of about 1.9 mV a code at ss, and neither bench has been run on this one. The model bench still gives the model 2 mV a code at every corner.
