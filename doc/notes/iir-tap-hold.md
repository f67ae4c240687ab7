# IIR tap hold

Offset calibration trims each slicer at IIR weight 0 and at weight 63 of each sign, and the logic interpolates the trim from the weight in use. The passes at full weight must see the IIR tap's own offset but not its signal, so `offset_cal` raises `iir_hold_o` through the whole calibration. Until now only the model honoured that hold. `iir_tap` had no hold port, so on transistors the pass at -63 was positive feedback of about 75 mV, beyond the trim range of plus or minus 62 mV, and every trim saturated.

## Circuit

`iir_tap` has a port `hold`, and `rx_lane` a port `iir_hold` that drives it. `iir_hold` is meant to be driven by `iir_hold_o` of `rx_ctrl`.

While `hold` is high, both selects of the sign mux are off and a pull-up takes each steering gate (`gp`, `gn`) to `vdd`. The two steering devices then share the 40 uA filter tail evenly, and `f_p` and `f_n` sit together 0.1 V below `vdd`, which is the mid level of their 0.2 V swing. That is the model's hold, d at its mid level. The filter common mode is then 3 to 6 mV below the static operating mid level and up to 10 mV below its mean under PRBS, so the Gm pair sits close to its operating point but not on it, and a 10 mV Gm offset reads about 0.5 mV high in hold. That is within one trim step.

With both gates high the steering pair (`Nfstp`, `Nfstn`) is a balanced linear pair, while in operation it switches fully. Its own threshold offset therefore splits the tail unevenly in hold and sets the held state, at about -5 mV at the summer for 10 mV of steering offset, which the full-weight trims would take and carry into operation. An 8-fin PMOS (`Nhsh`) shorts `f_p` to `f_n` while `hold` is high and leaves the held state to the Gm pair. Both gates stay high, so the common mode does not move. The steering offset is the parameter `dvs` of `iir_tap`.

| Device | Fins | Reason |
|---|---|---|
| `Nhold_n`, `Nhold_p` | 1 | Static inverter for `holdb` |
| `Nseld_*`, `Nselx_*` | 1 | Static NORs of `sgn` or `sgnb` with `hold`, which replace `sgnb` and `sgn` on the mux gates |
| `Nseldb_*`, `Nselxb_*` | 1 | Static inverters for the PMOS mux gates |
| `Nhup`, `Nhun` | 1 | Pull `gp` and `gn` to `vdd`. Each node is the gate of a 4-fin steering device and has 128 ns of settling in calibration |
| `Nhsh` | 8 | Shorts `f_p` to `f_n` in hold, so the steering pair's offset does not set the held state. Off in operation, where it adds only its junctions to the filter nodes |

The mux devices keep their sizes, and their gates stay static in operation. `d` and `db` therefore carry the same transmission gates as before. The only new load that the DFE feedback path sees is the drain of one 1-fin PMOS on `gp` and on `gn`, reached through the mux switch that is on.

A series switch in the filter tail was considered instead. It stops the steering current, so `f_p` and `f_n` both rise to `vdd`, 0.1 V above their mean in operation. `bench/slicer/hold_choice.sh` compares the two at tt, at full weight with the tap's pair offset at 0 and at 10 mV, from operating points of the summer, both taps and the front end in calibration (record `doc/runs/hold_choice_tt.txt`, schematic, before `Nhsh` was added).

| Figure at tt, full weight | Gates held high (product) | Tail switch |
|---|---|---|
| Filter common mode, in operation and held (mV) | 585.9 and 582.1 | 588.9 and 700.0 |
| Gm source common mode, in operation and held (mV) | 251.0 and 246.1 | 253.4 and 352.3 |
| Summer common mode, in operation and held (mV) | 500.2 and 498.3 | 499.8 and 492.7 |
| Held output for a 10 mV pair offset (mV) | 3.87 | 2.91 |
| Same, less the mean of both d states in operation (mV) | +0.53 | -0.44 |

Both holds leave the output within about 0.5 mV of the mean of the two d states for a 10 mV pair offset, so both would calibrate the tap's offset about equally well. The held gates keep the Gm pair and the summer within 5 mV of their operating point, while the tail switch moves the Gm sources by 99 mV and the summer common mode by 7 mV, and its offset would be that of a pair in another state. The held output lies a little above the mean because the pair's gain is highest at balance.

## Model

The model honours `iir_hold_o` only when the netlist's port lists carry the hold: `iir_tap` must have a port `hold` and `rx_lane` a port `iir_hold`. `link_loop` and the closed-loop bench read them at run time from the files given with `--netlist`, and stop if either subcircuit is missing or defined twice. The model bench passes the cells of its corner with `analog/rx_lane.sp`, and the logic bench passes `analog/iir_tap.sp` and `analog/rx_lane.sp`. The closed-loop bench also writes a copy of the netlist with the hold port dropped from `iir_tap`, checks that the model's hold is then off, and runs calibration on that copy, which fails with a saturated trim (code 4), as the design review saw (`logic_tt.txt`, `closed_loop_failures` = 0).

## What was measured

Every figure below is from the schematic. The records before the change are those of commits 1cab9e2 (summer) and 26c6bad (dfe) in the history of `doc/runs/`.

| Bench | Figure | Before | After | Record after |
|---|---|---|---|---|
| summer, tt | IIR fit error, tau at code 0, reach | 1.77%, 0.4963 UI, 80.86 mV | 1.77%, 0.4964 UI, 80.86 mV | `summer_tt.txt`, 8bbda62 |
| summer, ss_hot | IIR fit error, tau at code 0, reach | 2.62%, 0.6490 UI, 70.65 mV | 2.64%, 0.6493 UI, 70.65 mV | `summer_ss_hot.txt`, 8bbda62 |
| summer, ss_cold | IIR fit error, tau at code 0, reach | 2.52%, 0.694 UI, 87.72 mV | 2.53%, 0.694 UI, 87.73 mV | `summer_ss_cold.txt`, 3efaf79 |
| summer, ff_cold | IIR fit error, tau at code 0, reach | 1.03%, 0.363 UI, 88.10 mV | 1.03%, 0.363 UI, 88.10 mV | `summer_ff_cold.txt`, 3efaf79 |
| dfe, tt, ss_hot, ss_cold, ff_cold | Margin to 98% (ps) | 78.88, 59.18, 72.45, 89.81 | 78.86, 59.15, 72.42, 89.79 | `dfe_CORNER.txt`, b07d4b0 (ss_hot), c8f351f, c3238e9 (ff_cold) |

The 0.02 to 0.03 ps of DFE margin is the pull-up drain on `gp` and `gn`, which `d` sees through the mux switch that is on.

The short adds its junctions to `f_p` and `f_n` and slows the filter a little at code 0. These records ran with `Nhsh` in place, against the "After" column above.

| Bench | Figure | Without `Nhsh` | With `Nhsh` | Record with `Nhsh` |
|---|---|---|---|---|
| summer, tt | IIR fit error, tau at code 0, reach | 1.77%, 0.4964 UI, 80.86 mV | 1.80%, 0.4997 UI, 80.86 mV | `summer_tt.txt`, 8979662 |
| summer, ss_hot | IIR fit error, tau at code 0, reach | 2.64%, 0.6493 UI, 70.65 mV | 2.67%, 0.6517 UI, 70.56 mV | `summer_ss_hot.txt`, 8867c08 |
| summer, ss_cold | IIR fit error, tau at code 0, reach | 2.53%, 0.694 UI, 87.73 mV | 2.54%, 0.698 UI, 87.73 mV | `summer_ss_cold.txt`, 50dd526 |
| summer, ff_cold | IIR fit error, tau at code 0, reach | 1.03%, 0.363 UI, 88.10 mV | 1.03%, 0.366 UI, 88.10 mV | `summer_ff_cold.txt`, 50dd526 |
| dfe, ss_hot | Margin to 98% (ps) | 59.15 | 59.14 | `dfe_ss_hot.txt`, 8979662 |

The row `dfe_tap_margin` (59 ps) is still met at ss_hot, with 0.14 ps to spare. The dfe bench at tt, ss_cold and ff_cold and the lane bench were not run with `Nhsh`.

The slicer bench (`bench/slicer/README.md`) calibrates the four data and edge slicers on the summer in calibration with the IIR tap held, as `offset_cal` does it, with the input-pair offsets of seed cedar, whose IIR tap offset (15.3 mV) is the largest of the mismatch table. The table has no column for the steering pair, so the bench adds a fixed steering offset of +30 mV (3 sigma of 10 mV) and then solves the held operating points again with none and with -30 mV. The steering error is the largest change of the held tap offset from the one with no steering offset.

| Corner | Saturated trims of 12 | Tap's own offset at +63 and -63, +30 mV steering (mV) | Same with no and -30 mV steering (mV) | Steering error (mV) | Trip-point shift less that offset, worst (mV) | Residual at the full-weight trims, worst (mV) | Record |
|---|---|---|---|---|---|---|---|
| tt | 0 | 7.54, 7.54 | 5.91, 4.30 | 1.62 | 0.25 | 1.25 | `slicer_tt.txt`, 76add02 |
| ss_hot | 0 | 7.23, 7.23 | 5.59, 3.95 | 1.64 | 0.25 | 1.75 | `slicer_ss_hot.txt`, 76add02 |
| ss_cold | 0 | 8.37, 8.37 | 6.48, 4.60 | 1.89 | 0.25 | 2.25 | `slicer_ss_cold.txt`, 76add02 |
| ff_cold | 0 | 7.76, 7.76 | 6.12, 4.50 | 1.63 | 0.25 | 1.25 | `slicer_ff_cold.txt`, 76add02 |

The project's row `iir_hold_steering` holds the steering error to one trim step (2 mV), and ss_cold has the least room, 0.11 mV. With no steering offset the held tap offset is within 0.01 mV of what it was without `Nhsh` (5.92, 5.59, 6.49 and 6.13 mV in the records of c6f6dba and c3238e9). The short leaves about 1.6 to 1.9 mV for 30 mV of steering offset, more than the 1.0 to 1.1 mV that an operating-point estimate gave for 8 fins. The bench compares held states only. The steering pair also moves the output in operation by about 0.2 mV per 10 mV, which it does not measure.

Without `Nhsh` the same bench at tt, run on a copy of commit 50dd526 with that one device removed, gave held tap offsets of 21.67, 5.91 and -9.86 mV at +30, 0 and -30 mV of steering offset, a steering error of 15.78 mV, while the rows on saturation (0), trip-point shift (0.25 mV) and residual (1.75 mV) were all met. That run is not in `doc/runs/`, because its netlist is not on the branch. It agrees in size with the operating-point estimate of about 15.2 mV at tt for 30 mV, which came to 11.3 to 18.6 mV over the four corners.

The tap's offset is the same for both signs, as it must be with the filter input disconnected. Held output for zero pair offset is 1.5 uV (`hold_choice_tt.txt`), so the hold adds no offset of its own. The held offset follows the pair's offset at its gain at balance, which is 0.53 mV above the mean of the two d states for a 10 mV pair offset. For the table's largest tap offset (15.3 mV) that leaves the interpolated trim about 0.8 mV from the mean in operation, within the 12 mV of the specification.

The calibration adds 77 to 125 CPU s a corner to the slicer bench (its own ngspice time 106 to 136 s), over the 60 s aimed at, because each of its 18 trim decisions needs an operating point of its own. That stands in `signoff/pending` as `bench_slicer_cpu`.

The same calibration with the tap unheld (`SLICER_HOLD=0`, `slicer_tt_no_hold.txt`, commit 2d0eb4e) shows the fault on transistors. With d following the even slicer, the summer output at full weight moved by -78.9 mV against weight 0, four trims saturated (`hold_trims_saturated` = 4), and the trip search then stopped, so that run exits 1.

## Not done

The lane bench was not run with this change. Its deck changed only by the tied-low hold on the instance line, since its codes come from the model and it does not calibrate. No transistor deck yet runs the logic's calibration sequence with `iir_hold` driven by the logic. No bench compares a slicer's trip point after the held calibration with its trip point under running data at full weight, and the mismatch table has no steering-pair column, so the steering offset is a fixed worst case rather than drawn from seeds.
