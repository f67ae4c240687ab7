# Crossed corners

The locked corners of `signoff/rx_lane.limits.toml` pair the slow process with the low supply and slow passives, and the fast process with the high supply and fast passives. The specification allows every other pairing too (0.7 V plus or minus 5%, -40 to 125 C, resistors and capacitors plus or minus 20%). `bench/crossed/crossed.toml` runs the block testbenches at four of those crossings. It sits outside `signoff/`, so CI never runs it, and its results are recorded runs in `doc/runs/crossed/`.

## Corners

| Corner | Process | Supply | Temperature | rscale, cscale | Why |
|---|---|---|---|---|---|
| `ss_cold_hv` | ss | 0.735 V | -40 C | 1.2 | Slow and cold devices at the high supply |
| `ff_hot_lv` | ff | 0.665 V | 125 C | 0.8 | Fast and hot devices at the low supply |
| `ss_rc_low` | ss | 0.665 V | -40 C | 0.8 | Slow devices against short RC products |
| `ff_rc_high` | ff | 0.665 V | 125 C | 1.2 | Fast devices against long RC products |

The last two set the passives against the transistors. In `ss_rc_low` the bias replica drives 1.25 times the tail current of nominal resistors through slow devices, so the tails and loads get the least headroom at the low supply and the high thresholds of -40 C. The IIR time constant is also at its shortest there, which is the far end for the longest tau setting. In `ff_rc_high` every RC product is 1.44 times nominal while the devices are fast, which is the far end for the shortest tau setting and for the settling of the DT tap inside the DFE loop. The low supply and 125 C give the switches of the tau bank their highest on-resistance among the fast conditions.

## Benches

Every block is run by its sign-off bench where one exists, and otherwise by its shortest testbench in `bench/blocks/`. `block.sh DECK` runs such a testbench under a signoff corner. It links `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` into a run folder as `header.spice` and `cells.spice`, runs ngspice with one thread, and fails on a non-zero exit or on any error, abort, failed measure or singular matrix in the log. It prints every `name = value` line of the log. The `[[bench]]` entries list every cell that the testbench instantiates, because the netlist holds only those.

| Bench | Blocks | Source |
|---|---|---|
| `slicer` | slicer | `bench/slicer/slicer.sh` |
| `slicer_err` | err_slicer | `bench/blocks/slicer_err.sp` |
| `dfe_sel` | dfe_sel | `bench/blocks/dfe_sel.sp` |
| `summer` | summer, dt_tap, iir_tap | `bench/summer/summer.sh` |
| `frontend` | rx_term, ctle | `bench/blocks/frontend.sp` |
| `frontend_charge` | rx_term | `bench/blocks/frontend_charge.sp` |
| `bias` | bias | `bench/blocks/bias.sp` |
| `vco`, `vco_bands` | vco | `bench/blocks/vco.sp`, `bench/vco/vco.sh` |
| `clk_idac` | idac | `bench/blocks/clk_idac.sp` |
| `clk_path` | clkbuf, clkdiv | `bench/blocks/clk_path.sp` |
| `cp_dc` | cp | `bench/blocks/cp_dc.sp` |
| `bbpd_cp` | bbpd | `bench/blocks/bbpd_cp.sp` |
| `demux` | demux | `bench/blocks/demux.sp` |
| `charge_op` | rx_term | `bench/crossed/charge_op.sp`, an operating point of the fast-charge loop |

The `[[spec]]` rows hold the crossed runs to the specification's limits, copied unchanged from `signoff/rx_lane.limits.toml`, wherever a bench prints the figure of a row.

## Running

```
make crossed
signoff sim bench/crossed/crossed.toml BENCH --corner ss_rc_low
CROSSED_BENCHES="bias vco" make crossed
```

`make crossed` runs every bench at every crossing, at most three benches at once with one ngspice process each. Each bench runs its corners in turn, since every `signoff sim` of a bench empties that bench's folder. The record `doc/runs/crossed/BENCH.txt` gives, for each corner, the commit, the command, the exit status, the CPU seconds of the whole command, every figure and the verdict of each row. A failed run is recorded with the last lines of its output. The run folders are kept in `build/crossed/`.

## Results

All figures are from the schematic, without layout, in the `make crossed` runs recorded in `doc/runs/crossed/`. Each record names its commit. The records of `slicer_err` and `frontend_charge` add "with uncommitted changes", which were this guide and the sweep script, not a circuit or testbench. The slicer, error slicer, charge pump, clock path, phase detector and demultiplexer ran before the summer, DT tap, IIR tap and CTLE changes of the summer work were merged, and the other benches after. Those changes touch none of the blocks of the earlier runs, except that the slicer bench takes its input common mode from the earlier summer and CTLE.

| Block | Bench | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| slicer | `slicer` | Works. Trim +65.2/-64.9 mV, residual 1.97 mV | Works. 59.0/-58.7 mV, 2.38 mV | Works. 56.5/-56.3 mV, 2.13 mV | Works. 60.1/-59.8 mV, 2.22 mV |
| err_slicer | `slicer_err` | Works. 2.11 mV a code, ±132.6 mV | Works. 1.85 mV, ±116.3 mV | Works. 1.78 mV, ±111.9 mV | Works. 1.88 mV, ±118.7 mV |
| summer, dt_tap, iir_tap | `summer` | Works. DT 90.4 mV, IIR 90.0 mV, tau 0.67 to 9.75 UI | Misses the project's fit row: 6.56% at tau code 0, weight 8. DT 77.2 mV, IIR 71.8 mV, tau 0.41 to 4.32 UI | Works. DT 77.9 mV, IIR 103.0 mV, tau 0.36 to 4.31 UI | Misses the project's fit row: 3.49% at tau code 0, weight 8. DT 79.2 mV, IIR 66.3 mV, tau 0.66 to 9.66 UI |
| rx_term, ctle | `frontend` | Works. Main cursor 309 mVppd, first post-cursor 43.8 mV | Works. 166 mVppd, 24.7 mV | Works. 180 mVppd, 27.3 mV | Works. 281 mVppd, 41.0 mV |
| rx_term | `frontend_charge` | Works. Pads within 5 mV after 17.1 us | Stops. Pads held 10.2 mV below the target under `chg` | Works. 24.0 us | Stops. Pads held 20.3 mV below the target |
| dfe_sel | `dfe_sel` | Works. No bit error, 17 of 17 transitions, `rz` to d 21.0 ps | Works. 15.7 ps | Works. 18.5 ps | Works. 18.9 ps |
| vco | `vco` | Works. Bands 0 to 31 span 2.72 to 5.91 GHz | Works. 3.60 to 7.68 GHz | Works. 2.98 to 6.85 GHz | Works. 2.82 to 6.30 GHz |
| idac | `clk_idac` | Works. 0.214 uA LSB, DNL 1.66 LSB, smallest step 0.49 LSB | Works. 0.284 uA, 1.71 LSB, 0.50 LSB | Works. 0.194 uA, 0.43 LSB, 0.57 LSB | Works. 0.284 uA, 1.71 LSB, 0.50 LSB |
| bias | `bias` | Works. 9.40 uA·rscale a fin at 0.12 V | Works. 8.76 | Works. 10.28 | Works. 8.95 |
| cp | `cp_dc` | Works. 7.77 and 1.97 uA a vote | Works. 8.80 and 2.23 uA | Works. 7.29 and 1.85 uA | Works. 8.80 and 2.23 uA |
| bbpd | `bbpd_cp` | Works. 4 up votes on late data, 4 down votes on early data, none on alternating data | Works | Works | Works |
| clkbuf, clkdiv | `clk_path` | Works. Skew 0.19 ps, `ck_err` 0.62 ps | Works. 0.22 ps, 0.69 ps | Works. 0.21 ps, 0.74 ps | Works. 0.21 ps, 0.66 ps |
| demux | `demux` | Works. No word error, outputs settle 32 ps after `clk1g` | Works. 28 ps | Works. 34 ps | Works. 29 ps |

The diagnostic `charge_op` bench (`bench/crossed/charge_op.sp`) takes the operating point of the fast-charge loop with `chg` high. Its record explains the two `frontend_charge` stops, which are described in `doc/notes/rx_term-charge-target-ff-hot.md`.

The band testbench `vco_bands` runs the sign-off bench `bench/vco/vco.sh` (record `doc/runs/crossed/vco_bands.txt`, commit b9bb630, the four crossings at once). At `ss_cold_hv`, `ff_hot_lv` and `ss_rc_low` every row holds: band error 0.98, 0.03 and 0.79% (at most 2%), least overlap 11.4, 12.6 and 10.2%, fine range over the largest band step 4.03, 5.66 and 4.42, and drift room 24.8, 70.4 and 37.4 codes. At `ff_rc_high` the ring runs, at 2.5 GHz at band 2 with fine 0, but the bench's 0.43 ns measurement window at each band holds less than two rising edges of the slowest bands, so the bench stops with no figure. That crossing is listed in `signoff/pending` (`crossed_vco_bands`).

Every other row of the specification that these benches print holds at every crossing:

| Row | Limit | Worst crossing | Value |
|---|---|---|---|
| offset_residual | at most 12 mV | ff_hot_lv | 2.38 mV |
| trim_range_positive, trim_range_negative | at least 40 mV | ss_rc_low | 56.5 and 56.3 mV |
| iir_tau_low | at most 1 UI | ss_cold_hv | 0.67 UI |
| iir_tau_high | at least 4 UI | ss_rc_low | 4.31 UI |
| dt_tap_reach | at least 60 mVd | ff_hot_lv | 77.2 mVd |
| iir_tap_reach | at least 60 mVd | ff_rc_high | 66.3 mVd |

The project's own summer rows hold except `iir_fit_error` (at most 3%). At tau code 0 the fit error is 6.56% at `ff_hot_lv` and 3.49% at `ff_rc_high`, worst at weight 8 and smaller at weights 31 and 63 (4.96% and 4.16% at `ff_hot_lv`), while at tau code 15 it stays below 1.3%. An error that falls with the weight points at a fixed disturbance against a small tap, such as the feedthrough of the d edges, which the shortest tail (0.38 UI at `ff_hot_lv`) has not left behind half a UI after d. The summer common mode stays within 0.462 to 0.530 V.

Other figures that move most at the crossings:

- The CTLE peaking follows its RC products. With the passives at 0.8 the peak moves to 26 to 27 GHz and the gain at 4 GHz falls to 0.8 to 1.5 dB, so the main cursor on the 18 dB channel is 166 mVppd at `ff_hot_lv` and 180 mVppd at `ss_rc_low`, against 309 mVppd at `ss_cold_hv`. The lowest CTLE tail voltage over the pulse is 0.126 V at `ss_rc_low`.
- `tau_max_ui` keeps only 8% over its limit at `ss_rc_low` (4.31 UI) and `ff_hot_lv` (4.32 UI), where the tau capacitors are at 0.8.
- The fine DAC stays monotonic, but its largest step is 2.7 LSB at `ss_cold_hv`, `ff_hot_lv` and `ff_rc_high` (DNL 1.66 to 1.71 LSB), against 1.4 LSB at `ss_rc_low`.
- The bias tail carries 8.76 uA·rscale a fin at 0.12 V at `ff_hot_lv`, 12% under the 10 uA of the interface, and reaches it only at a higher Vds.

## CPU

The sweep took about 6,000 CPU seconds (100 CPU minutes) in the records, on a machine with every core busy, where the slicer bench took 188 to 219 CPU seconds a corner against the 88 to 116 seconds of its own results. That is over the aim of 60 CPU minutes. The error slicer testbench alone took 1,529 seconds for four corners, because it bisects the threshold in 98 transients, and `vco_bands` needs more than 15 minutes a corner. Aborted, stopped and repeated runs are not counted.
