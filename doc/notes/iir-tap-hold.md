# IIR tap hold

Offset calibration trims each slicer at IIR weight 0 and at weight 63 of each sign, and the logic interpolates the trim from the weight in use. The passes at full weight must see the IIR tap's own offset but not its signal, so `offset_cal` raises `iir_hold_o` through the whole calibration. Until now only the model honoured that hold. `iir_tap` had no hold port, so on transistors the pass at -63 was positive feedback of about 75 mV, beyond the trim range of plus or minus 62 mV, and every trim saturated.

## Circuit

`iir_tap` has a port `hold`, and `rx_lane` a port `iir_hold` that drives it. `iir_hold` is meant to be driven by `iir_hold_o` of `rx_ctrl`.

While `hold` is high, both selects of the sign mux are off and a pull-up takes each steering gate (`gp`, `gn`) to `vdd`. The two steering devices then share the 40 uA filter tail evenly, and `f_p` and `f_n` sit together 0.1 V below `vdd`, which is the mid level of their 0.2 V swing. That is the model's hold, d at its mid level, and the Gm pair keeps the common mode that it has in operation.

| Device | Fins | Reason |
|---|---|---|
| `Nhold_n`, `Nhold_p` | 1 | Static inverter for `holdb` |
| `Nseld_*`, `Nselx_*` | 1 | Static NORs of `sgn` or `sgnb` with `hold`, which replace `sgnb` and `sgn` on the mux gates |
| `Nseldb_*`, `Nselxb_*` | 1 | Static inverters for the PMOS mux gates |
| `Nhup`, `Nhun` | 1 | Pull `gp` and `gn` to `vdd`. Each node is the gate of a 4-fin steering device and has 128 ns of settling in calibration |

The mux devices keep their sizes, and their gates stay static in operation. `d` and `db` therefore carry the same transmission gates as before. The only new load that the DFE feedback path sees is the drain of one 1-fin PMOS on `gp` and on `gn`, reached through the mux switch that is on.

A series switch in the filter tail was considered instead. It stops the steering current, so `f_p` and `f_n` both rise to `vdd`, 0.1 V above their mean in operation. `bench/slicer/hold_choice.sh` compares the two at tt, at full weight with the tap's pair offset at 0 and at 10 mV, from operating points of the summer, both taps and the front end in calibration (record `doc/runs/hold_choice_tt.txt`, schematic).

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

The 0.02 to 0.03 ps of DFE margin is the pull-up drain on `gp` and `gn`, which `d` sees through the mux switch that is on. The row `dfe_tap_margin` (59 ps) is still met at ss_hot, with 0.15 ps to spare.

The slicer bench (`bench/slicer/README.md`) calibrates the four data and edge slicers on the summer in calibration with the IIR tap held, as `offset_cal` does it, with the input-pair offsets of seed cedar, whose IIR tap offset (15.3 mV) is the largest of the mismatch table.

| Corner | Saturated trims of 12 | Tap's own offset at +63 and -63 (mV) | Trip-point shift less that offset, worst (mV) | Residual at the full-weight trims, worst (mV) | Record |
|---|---|---|---|---|---|
| tt | 0 | 5.92, 5.92 | 0.25 | 2.25 | `slicer_tt.txt`, c6f6dba |
| ss_hot | 0 | 5.59, 5.59 | 0.25 | 1.25 | `slicer_ss_hot.txt`, c3238e9 |
| ss_cold | 0 | 6.49, 6.49 | 0.25 | 1.25 | `slicer_ss_cold.txt`, c6f6dba |
| ff_cold | 0 | 6.13, 6.13 | 0.25 | 1.75 | `slicer_ff_cold.txt`, c3238e9 |

The tap's offset is the same for both signs, as it must be with the filter input disconnected. Held output for zero pair offset is 1.5 uV (`hold_choice_tt.txt`), so the hold adds no offset of its own. The held offset follows the pair's offset at its gain at balance, which is 0.53 mV above the mean of the two d states for a 10 mV pair offset. For the table's largest tap offset (15.3 mV) that leaves the interpolated trim about 0.8 mV from the mean in operation, within the 12 mV of the specification.

The calibration adds 77 to 125 CPU s a corner to the slicer bench (its own ngspice time 106 to 136 s), over the 60 s aimed at, because each of its 18 trim decisions needs an operating point of its own. That stands in `signoff/pending` as `bench_slicer_cpu`.

The same calibration with the tap unheld (`SLICER_HOLD=0`, `slicer_tt_no_hold.txt`, commit 2d0eb4e) shows the fault on transistors. With d following the even slicer, the summer output at full weight moved by -78.9 mV against weight 0, four trims saturated (`hold_trims_saturated` = 4), and the trip search then stopped, so that run exits 1.

## Not done

The lane bench was not run with this change. Its deck changed only by the tied-low hold on the instance line, since its codes come from the model and it does not calibrate. No transistor deck yet runs the logic's calibration sequence with `iir_hold` driven by the logic.
