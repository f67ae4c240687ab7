# roadreach-retimer

roadreach-retimer is the receive lane of a retimer for the host-facing electrical input of a pluggable optical module. It takes 8 Gb/s NRZ from the pads through a CTLE and a half-rate decision-feedback receiver, recovers the clock from the data, and delivers the samples through a 1:4 demultiplexer at 1 GHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V.

The first post-cursor is cancelled by two taps that share it: a discrete-time (DT) tap and an IIR tap, an RC-shaped feedback current with a tunable time constant. The training logic searches the share and the time constant for the tallest eye, so the IIR tail neither over- nor under-compensates across process and temperature.

```
pad_p/n ─ rx_term ─ ctle ─ summer ─┬─ slicer x4 (data 0/180, edge 90/270) ─┬─ demux ─ dout[15:0] at 1 GHz
                                   │                                        ├─ dfe_sel ─ d ─┬─ dt_tap ──► summer
                                   └─ err_slicer (ck_err, 1 in 4 of ck0)    │               └─ iir_tap ─► summer
                                                                            └─ bbpd ─ cp ─ vco ─ clkbuf ─► slicer clocks
                                                                                       idac ─┘    └─ clkdiv ─► 1 GHz, 500 MHz
iref ─ bias ─► every tail
```

## Results

Every figure here is from the schematic (no layout exists yet) or from the link model, as each table says, and names its record in `doc/runs/`. A record holds the commit it ran on, the command, every figure that the bench printed and its CPU seconds. The block records of the bias ran on commit 61ae43f, and those of the summer, slicer and dfe benches on the IIR tap with its calibration hold, on the commits that the records name. The lane, model, VCO, demux and clock records ran on the tail-free `clkbuf` and the demux with local complements, each on the commit that its table names. The lane and model records predate the hold, which adds static logic and two 1-fin pull-ups to `iir_tap` (`doc/notes/iir-tap-hold.md`), and were not run again.

### Lane at every corner

The lane bench first trains the codes of its corner: it characterises the blocks on transistors, runs the Verilated logic in closed loop on the model from supply-good to lock on the 18 dB channel, with slicer offsets and trim and threshold steps measured in the lane netlist at mismatch seed alder, and measures the chosen band around its fine code so that the held code runs the ring at the data rate (`doc/model.md`). The transistor lane then runs on those codes, with the input-pair offsets of seed alder on the CTLE, summer, both taps and all five slicers. A short probe deck of the lane and source, with the demux and divider held as their clock loads, measures the phase between the ring and the first transitions at the summer, and the source of the full run is moved by it, because that start phase is an accident of the bench and the lock from any phase is the closed loop's to show (`doc/notes/lane-start-phase.md`). The full run simulates 168 bits through the 18 dB channel and compares 136 of them after a 20-bit preamble in the acquisition gear, and the eye is measured at the same 136 bits. The open-loop model then runs the same bits on the same codes. `eye_model_error_pct` compares its eye height with the lane's, `decision_disagreements` counts the sent bits that both decide and the model decides otherwise, and `ck_err_skew_diff_ps` is the model's error clock skew less the lane's, as a magnitude (project rows `model_decisions` and `model_err_skew`). Each side aligns its own decisions with the PRBS7 that it was sent, so a bit is matched by its index in the sent sequence. The lane's 136 bits start on a demux word and the model's at the gear change, so the two share 128 or 129 bits, and fewer than 120 stop the bench.

| Figure | Limit of the specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 errors through the 18 dB channel | 0 | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits |
| Eye height at the summer output (mVppd) | 40, at the slow corners | 157.2 | 139.5 | 185.1 | 160.1 |
| Eye width at the summer output (UI) | 0.35, at the slow corners | 0.82 | 0.85 | 0.81 | 0.80 |
| Model's eye height on the same bits and codes (mVppd) |  | 168.1 | 146.6 | 193.3 | 162.1 |
| Model against lane, eye height (%) | 20 or less | 6.9 | 5.1 | 4.4 | 1.3 |
| Model's decisions that differ from the lane's, of the bits both decide | 0 (project) | 0 of 128 | 0 of 129 | 0 of 129 | 0 of 128 |
| Model's `ck_err` skew, lane's, and their difference (ps) | 1 or less (project) | -1.21, -1.36, 0.15 | -1.84, -1.73, 0.11 | -1.68, -1.15, 0.53 | -0.58, -1.08, 0.50 |
| Energy of the analog and clock path (pJ/bit) | 1.5, at tt | 0.41 (4.69 mA) | 0.33 | 0.32 | 0.54 |
| Eye centre from the sampling instant (UI) | none | -0.020 | -0.006 | -0.010 | -0.037 |
| Start phase found by the probe (UI) | none | -0.177 | +0.355 | -0.294 | -0.035 |
| Bit by which the phase settled within 0.05 UI | none | 12 | 12 | 12 | 12 |
| Votes up and down over the compared bits | none | 15, 19 | 17, 17 | 24, 10 | 16, 19 |
| Quadrature error, and ck_err against ck0 (ps) | none | 0.72, -1.36 | 0.86, -1.73 | 0.48, -1.15 | 0.61, -1.08 |
| Summer common mode at the codes (mV) | none | 498 | 473 | 474 | 525 |
| Codes: band and fine |  | 19, 113 | 28, 161 | 27, 139 | 5, 133 |
| Codes: DT weight, IIR weight and tau |  | +13, +2 at 1 | +15, +2 at 1 | +7, +1 at 5 | +13, +2 at 5 |
| Codes: trims (even, odd, edge90, edge270) and error threshold |  | -4, +4, +4, -5; 27 | -4, +4, +5, -5; 26 | -4, +4, +5, -5; 33 | -4, +3, +4, -5; 26 |
| Error slicer zero found by calibration in the model (code) |  | -2 | -2 | -3 | -3 |
| CPU seconds of the bench (probe; lane deck) | 1500 planned | 1333 (97; 1133) | 1358 (88; 1032) | 1465 (87; 1095) | 1466 (108; 1256) |

The records are `doc/runs/lane_CORNER.txt`, all on commit d97c8f1, with the error slicer's wider threshold, its zero found by calibration in the model, and the IIR tap with its hold port. They printed the same figures as the records of commit 7454ea7 before them, and ran two at a time on 8 cores at a load average of about 7, after model runs of the same decks, so their CPU seconds are higher than those of commit 7454ea7 (1081 to 1381) through the load alone. The lane and model benches share the characterisation decks of a corner, so each record's CPU seconds hold only the decks that it ran itself (`model_characterize_cpu_s`, the trip-point deck at ss_hot and ss_cold, 53 and 98 s, and none at tt and ff_cold). A bench that runs them all itself spends about 280 to 350 CPU s on them (`model_characterize_cpu_s` in `doc/runs/model_CORNER.txt` at ss_hot, ss_cold and ff_cold). The closed loop took two passes at tt and ff_cold and three at ss_hot and ss_cold. The 20-bit preamble, the shorter probe without the demux and divider and the earlier start save about 140 to 155 CPU s a corner against the bench of commit 1506155 run side by side (`doc/notes/lane-bench-cpu.md`).

Before the probe, the lane at ss_hot started 0.4 UI from its lock phase and the acquisition gear pulled that in at about 0.003 UI a bit. With a 32-bit preamble it made no error in its 128 compared bits but opened only 68.3 mVppd, and `model_agreement` was missed at 117.8% (`doc/runs/lane_ss_hot_p32.txt`). With 64 bits it opened 107.7 mVppd and missed at 37.4% (`doc/runs/lane_ss_hot_p64.txt`). The 64-bit runs at the other corners are kept as `doc/runs/lane_CORNER_p64.txt`.

The repair of the clocks cost energy. On commit 07499a8, before it, the lane at tt drew 0.393 pJ/bit (`doc/runs/lane_tt_before_clkbuf.txt`), and on commit 420b939 it draws 0.410 pJ/bit. Most of the difference is `clkbuf`, whose new first stage draws 0.232 mW at tt against 0.098 mW before (`doc/notes/clkbuf-mid-swing.md`).

![Summer-output eye at tt on the 18 dB channel, schematic](doc/eye_tt.png)
![Summer-output eye at ss_hot on the 18 dB channel, schematic](doc/eye_ss_hot.png)
![Summer-output eye at ss_cold on the 18 dB channel, schematic](doc/eye_ss_cold.png)
![Summer-output eye at ff_cold on the 18 dB channel, schematic](doc/eye_ff_cold.png)

Each picture is drawn from the eye data of the record of its corner.

One trained design serves both host traces. `make lane-short` runs the lane on the 6 dB channel at tt and ss_hot, outside CI, each corner training its codes on that channel, with the probe and a 64-bit preamble. On commit 9861a51 both made no error in 136 compared bits (schematic, `doc/runs/lane_tt_short6db.txt` and `lane_ss_hot_short6db.txt`).

| Figure, 6 dB channel | tt | ss_hot |
|---|---|---|
| PRBS7 errors | 0 of 136 bits | 0 of 136 bits |
| Eye height, lane and model (mVppd) | 241.9, 246.1 | 226.6, 232.4 |
| Eye width (UI) | 0.88 | 0.87 |
| Start phase found by the probe (UI) | -0.448 | +0.148 |
| Votes up and down | 14, 20 | 14, 19 |
| Codes: DT weight, IIR weight and tau | 0, -1 at 5 | 0, 0 at 1 |
| CPU seconds of the bench | 1266 | 1315 |

![Summer-output eye at tt on the 6 dB channel, schematic](doc/eye_tt_short6db.png)

The lane deck runs with a maximum time step of 3 ps (`LANE_MAX_STEP`). `make lane-step` checked it against 1.5 ps at tt on an earlier lane with codes set by hand and a 128-bit preamble, in the records `lane_tt_step3p.txt` (commit 48125d8) and `lane_tt_step1p5.txt` (commit 26d46d1).

| Maximum step | Errors | Eye height | Eye width | Eye centre | Votes up, down | CPU |
|---|---|---|---|---|---|---|
| 3 ps | 0 of 136 | 168.9 mVppd | 0.850 UI | -0.015 UI | 9, 26 | 1259 s |
| 1.5 ps | 0 of 136 | 171.0 mVppd | 0.820 UI | +0.020 UI | 1, 34 | 2714 s |

Halving the step moves the eye height by 2.1 mVppd (1.3%) and the width by 0.03 UI. The recovered clock phase is not settled, however. The eye centre moves by 0.035 UI (4.4 ps) against the clock and the vote balance changes, so the 3 ps step holds the eye height and width to about 1% and 0.03 UI but the sampling phase only to about 4 ps. No run at a smaller step was made.

The records `lane_tt_fine127.txt`, `lane_tt_fine130.txt`, `lane_tt_fine133.txt` and `lane_tt_no_taps.txt` are earlier lanes at tt on codes set by hand (`bench/lane/codes_tt.txt`), without mismatch and with a 128-bit preamble. They are kept as the history behind the fine-code and tap findings in `doc/notes/`.

### Blocks at every corner

Schematic figures from the block benches, one record a bench and corner (`doc/runs/BENCH_CORNER.txt`).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Slicer trim range, positive (mV) | 40 or more | 62.5 | 58.4 | 58.4 | 64.6 |
| Slicer trim range, negative (mV) | 40 or more | 62.3 | 58.2 | 58.2 | 64.3 |
| Residual offset after trim, worst of 16 seeds (mV) | 12 or less | 2.12 | 2.12 | 2.22 | 2.38 |
| Saturated trims, four slicers at IIR weight 0 and 63 of each sign, tap held, seed cedar | 0 (project) | 0 | 0 | 0 | 0 |
| Residual offset after trim at full IIR weight, four slicers, tap held, seed cedar (mV) | 12 or less (project) | 2.25 | 1.25 | 1.25 | 1.75 |
| IIR tap's own offset at full weight, held, seed cedar (mV) | none | 5.92 | 5.59 | 6.49 | 6.13 |
| Trip-point shift at full weight and fixed trims less that offset (mV) | 1 or less (project) | 0.25 | 0.25 | 0.25 | 0.25 |
| IIR tau, code 0 (UI) | 1.0 or less | 0.50 | 0.65 | 0.69 | 0.36 |
| IIR tau, code 15 (UI) | 4.0 or more | 6.78 | 9.65 | 9.76 | 4.38 |
| DT tap at full scale (mVd) | 60 or more | 85.1 | 77.2 | 82.7 | 89.9 |
| IIR tap at full scale (mVd) | 60 or more | 80.9 | 70.7 | 87.7 | 88.1 |
| IIR fit error, worst (%) | 3 or less (project) | 1.77 | 2.64 | 2.53 | 1.03 |
| DFE tap-timing margin to 98% (ps) | 59 or more (project) | 78.85 | 59.14 | 72.42 | 89.78 |
| DFE tap-timing margin to 90% (ps) | none | 81.6 | 63.8 | 75.2 | 91.6 |
| Data slicer set-up (ps) | none | 1 | 1 | -1 | 2 |
| ck0 duty at the dfe loop (%) | none | 50.3 | 49.6 | 49.8 | 50.7 |
| Summer common mode, lowest (V) | 0.45 or more (project) | 0.499 | 0.474 | 0.476 | 0.526 |
| Summer common mode, highest (V) | 0.55 or less (project) | 0.501 | 0.475 | 0.480 | 0.528 |
| Summer gain | none | 1.07 | 0.86 | 1.19 | 1.24 |
| Bias start-up (ns) | 1000 or less (project) | 200 | 346 | 254 | 140 |
| Tail current a fin, times rscale (uA) | 9 to 11 (project) | 9.90 | 9.67 | 9.81 | 10.14 |

The benches' CPU seconds a corner (tt, ss_hot, ss_cold, ff_cold) are slicer 272, 228, 281, 246; summer 88, 95, 92, 90; dfe 195, 169, 173, 179; bias 4, 4, 4, 4, all on a machine loaded with other records. Side by side at tt the slicer bench took 245 CPU s against 372 s for the bench before its operating points started from a ladder-model guess, which is still over the 180 s planned (`signoff/pending`, `bench_slicer_cpu`, `doc/notes/block-benches-cpu.md`). The summer, slicer and dfe records ran on the IIR tap with its hold and the filter short, the slicer and summer on commit df613bf and the dfe on commit e9a4224 at every corner. The dfe records run on the real `vco`, `idac`, `cp` and `clkbuf`, with `clkdiv` as a measured load, at the lane's trained band and the fine code at which the bench's ring runs at 4 GHz (half periods 124.97 to 125.40 ps), with the clock loads measured on the lane (`doc/notes/dfe-clock-loads-demux.md`). At the lane's own fine codes this ring runs 0.3 to 0.4% fast, and the margin at ss_hot was 58.78 ps before the hold (`doc/runs/dfe_CORNER_lane_codes.txt`, `doc/notes/dfe-bench-ring-frequency.md`). The hold cost the DT step 0.02 to 0.03 ps of margin at every corner, through the drain of its pull-up on the IIR mux output (`doc/notes/iir-tap-hold.md`). The worst slicer seeds were numbers 4 (tt), 8 (ss_hot and ss_cold) and 15 (ff_cold) of the mismatch table, and 3 of the 186 decisions at ss_hot ended unsettled.

The slicer bench also calibrates the four data and edge slicers on the summer with the cal switches on and the IIR tap held, as `offset_cal` does it, at IIR weight 0 and 63 of each sign, with the offsets of seed cedar on the CTLE, summer, taps and slicers (`bench/slicer/README.md`). Seed cedar has the largest IIR tap offset of the table (15.3 mV at the Gm pair). No trim saturated at any corner, and at fixed trims the trip points moved from weight 0 to full weight of either sign by the tap's own offset at the summer output, within the 0.5 mV resolution of the search.

The error slicer bench (`bench/err_slicer/README.md`) sweeps every threshold code from -63 to 63 and reports the full scale of each sign, the step and its non-linearity, and the settling of the threshold after a code step, with `ck_err` made as `clkbuf` makes it. The project rows `err_thr_full_scale` (at least 180 mV) and `err_thr_settle` (at most 8 ns) hold it. In the records `doc/runs/err_slicer_CORNER.txt` (commit df613bf, schematic) the full scale is 207.3, 198.6, 193.8 and 214.8 mV at tt, ss_hot, ss_cold and ff_cold, the step 3.29, 3.15, 3.07 and 3.40 mV a code, the settling 3.21, 4.45, 4.44 and 2.19 ns, and the bench took 61.1, 59.0, 62.9 and 68.7 CPU s on a loaded machine.

The dfe bench (`bench/dfe/README.md`) runs the summer, both taps, both data slicers and `dfe_sel` in a loop, clocked by `clkbuf` from the ring. From the even clock edge it times the DT tap's step at the summer, at its end code, to 90% and 98% of its value, and takes the data slicer's set-up time from a swept input step. The margin is the 125 ps to the odd slicer's edge less both. The project's row `dfe_tap_margin` holds the margin to 98% at the 59 ps that the re-sized design keeps at ss_hot.

| VCO figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Nearest band to 4 GHz, fine at mid-scale | none | 19, 4.039 GHz | 29, 4.057 GHz | 27, 3.973 GHz | 5, 3.985 GHz |
| Band error (%) | 2 or less | 0.97 | 1.42 | 0.67 | 0.36 |
| Least overlap of adjacent bands (%) | 0 or more | 11.9 | 7.7 | 10.1 | 15.8 |
| Fine range over the largest band step | 1.3 or more (project) | 5.06 | 3.44 | 4.16 | 6.98 |
| Fine codes left after the opposite temperature extreme | 0 or more (project) | not run | 34.8 | 1.6 | 77.1 |
| CPU seconds of the bench | 180 planned | 336 | 450 | 435 | 479 |

The VCO records are `doc/runs/vco_CORNER.txt`, with the tail-free `clkbuf` and the demux with local complements, on commit 34f7145. Each fine code runs as its own transient from t = 0, fine codes 0 and 255 run in every band and fine code 128 only in the bands around 4 GHz, and the drift decks run the outer fine codes only where a fine range is read (`bench/vco/README.md`). The largest band step is the larger of the steps at fine codes 0 and 255, which rose by 0.02 to 0.11 points against the step at fine code 128, and the band deck simulates 22 to 27% less than before (`doc/notes/vco-bench-cpu.md`). The runs shared 8 cores with records of other branches at a load average of 6 to 10, so their CPU figures are those of a loaded machine. The bench at tt exits 1 because it runs no drift deck there, so `vco_drift_room` has no value at tt, where the row does not apply. The drift room is the least number of fine codes left when lock taken at one temperature extreme, with the band held, is carried to the other, at 0.665 and 0.735 V. The new clock buffer loads the ring more, and ss_cold keeps only 1.6 codes, for a lock at -40 C and 0.665 V in band 27 that needs fine code 253.4 at 125 C (`doc/notes/vco-drift-after-lock.md`). The row is met, but a lock lower in its band would not hold, which stays on the pending list as `vco_drift_worst_position`.

Every demux flop makes its complement clock with its own inverter, so an overlap of `ck0` and `ck180` no longer opens two flops of a chain at once (`doc/notes/demux-opposite-phase-complement.md`). `make demux-duty` drives the demux testbench (`bench/blocks/demux_deck.py`) at 50% and at 67.5% clock duty with a pattern that holds isolated zeros and ones in every stream, outside CI. On commit 889e97b every run read every word right, 0 failed reads at both duties and all four corners (`doc/runs/demux_CORNER_duty50.txt` and `_duty67p5.txt`, 334 to 433 CPU s each). The demux before the change (commit dc30ce4) failed 48 reads at ff_cold and 67.5% and none at 50% (`doc/runs/demux_ff_cold_duty*_old.txt`). In CI the demux runs in the clock bench, on the clocks of the real ring and `clkbuf`.

The clock bench (`bench/clock/README.md`) runs the real `bias`, `vco`, `idac`, `clkbuf`, `clkdiv` and `demux` at the band and fine codes that the lane trained at its corner, and checks five PRBS7 streams through the demux, each launched on its own real clock. The other clock loads of the lane (slicers, `err_slicer`, `dfe_sel` and `bbpd`) stand as the loads measured on the full deck at each corner (`bench/clock/loads.txt`, written by `make clock-loads`), `cp` stays on transistors with its votes idle for its current into the ring, and the streams come from XSPICE digital generators with a launch delay calibrated to the slicer's. At tt and ff_cold that deck is within 0.11 points of duty, 0.46 ps of overlap and 0.14 ps of quadrature error of the full deck with every load block on transistors (`doc/runs/clock_CORNER_full.txt`, commit f826c83), at a quarter of its CPU time.

| Clock figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff, 0.735 V, 125 C |
|---|---|---|---|---|---|---|
| Band, fine | | 19, 113 | 28, 161 | 27, 140 | 5, 133 | 5, 101 (estimate) |
| Clock (GHz) | none | 4.002 | 3.999 | 3.998 | 3.999 | 4.008 |
| Duty of ck0, ck90, ck180, ck270, least and largest (%) | 47 to 53 (project) | 50.12, 50.38 | 49.40, 49.66 | 49.60, 49.78 | 50.59, 50.85 | 50.68, 50.93 |
| ck0 and ck180 both high, a period (ps) | none | 1.25 | 0 | 0.0005 | 3.61 | 4.00 |
| Quadrature error (ps) | none | 0.53 | 0.72 | 0.34 | 0.45 | 0.46 |
| ck_err against ck0 (ps) | none | -0.58 | -0.66 | -0.35 | -0.50 | -0.43 |
| First-stage headroom (mV) | none | 116.5 | 168.6 | 118.3 | 88.8 | 120.1 |
| Demux errors over the five streams | 0 (project) | 0 of 74 bits | 0 of 74 bits | 0 of 74 bits | 0 of 74 bits | 0 of 74 bits |
| CPU seconds of the bench | 180 planned | 175 | 165 | 157 | 191 | 162 |

The records are `doc/runs/clock_CORNER.txt` (tt and ff_cold on commit e8a0d42, ss_hot and ss_cold on 7d12e1d, ff_hot on 0403480, with the same 6.75 ns deck and 6 checked words, on a machine at a load average of 5 to 12), and `make clock-hot` wrote `doc/runs/clock_ff_hot.txt` at ff, 0.735 V and 125 C, outside CI, on a fine code estimated from the VCO bench (`doc/notes/clock-hot-fine-estimate.md`). Before the repair, `ck0` ran at 67.5% duty there, and the duty is now 50.7 to 50.9%. The DFE loop timing has not been run at that corner.

The summer's gain spreads from 0.86 at ss_hot to 1.24 at ff_cold, because gm/ID moves with temperature. Degeneration narrowed it only to a ratio of 1.34 and cost gain at ss_hot, where the eye is smallest, so none was added, and the model takes the gain of each corner.

### Wire loads of the summer and DT feedback nets

No analog block is drawn yet, so every net carries a pre-layout wire estimate. The summer and DT feedback nets run the length of the slicer row and back to the taps, so they carry twice the 0.15 fF of every other net. These are every local net of `summer` and `dt_tap`, and `sum_p`, `sum_n`, the data slicers' rz outputs, `d` and `db` in `rx_lane`, set by the parameter `wfb` (2 in the product). The benches take `WIRE_MULT` to scan it. `make wireload WIRE=N LABEL=NAME` records the summer, dfe and lane benches at every corner, `make wireload-scan` records the dfe and lane benches at ss_hot at 1 and 3 times, and `make wireload-table` writes `doc/wireload.md` and the plot below from those records. Every figure here is from the schematic.

| Corner | DFE margin to 98%, 0.15 fF / 0.30 fF / re-sized (ps) | Eye height, same steps (mVppd) | Eye width, same steps (UI) |
|---|---|---|---|
| tt | 79.2 / 77.6 / 80.6 | 157.9 / 156.8 / 154.7 | 0.883 / 0.877 / 0.862 |
| ss_hot | 56.5 / 53.8 / 59.4 | 140.4 / 140.2 / 139.7 | 0.842 / 0.852 / 0.852 |
| ss_cold | 71.7 / 69.3 / 73.5 | 186.8 / 182.9 / 182.4 | 0.827 / 0.824 / 0.804 |
| ff_cold | 91.1 / 90.2 / 91.7 | no figure / no figure / 158.5 | no figure / no figure / 0.868 |

The first two steps ran on commit 130b493 with `WIRE_MULT` 1 and 2, and the re-sized step on commit 1cab9e2 (dfe and summer) and on the lane records above. Each lane trained its own codes and compared 136 bits, with no error except at ff_cold. Doubling the load cost 2.8 ps of the DFE margin at ss_hot, most of it in the slicer's rz and in `dfe_sel`. With its pull-ups at 10 fins and its pull-downs at 5, `dfe_sel` brings the margin at every corner back above its 0.15 fF value (`doc/notes/dfe-wire-load-timing.md`), and the row `dfe_tap_margin` holds 59 ps. The DT and IIR reach and the IIR time constants at their end codes moved by 0.6% or less, and the energy at tt went from 0.392 to 0.393 pJ/bit.

On codes that each run trained for itself, the eye after re-sizing came out up to 4.4 mVppd and 0.023 UI below its 0.15 fF value, because the closed loop landed on other tap codes. On the codes that the 0.15 fF run had trained (`LANE_CODES`), the re-sized lane is within 0.1 mVppd and 0.004 UI of the 0.15 fF lane at tt, ss_hot and ss_cold, which is below what the lane resolves (`doc/notes/wire-load-eye-retrained-codes.md`). At ff_cold the lane ran through only with the loads of attempt 4, so only the re-sized step has a figure there.

![Tap-timing margin and eye height against the wire-load multiplier at ss_hot, schematic](doc/wireload_ss_hot.png)

### Model and logic

The link model is characterised by transistor decks at each corner and then runs the Verilated logic in closed loop on the 18 dB and 6 dB channels (`doc/model.md`). Lock time is from supply-good until lock and adaptation are complete. Every closed-loop run assumes 1 mV rms of slicer noise and 0.01 UI rms of random jitter on the slicer clocks, and the margin at 1e-12 is an estimate from those assumptions over 80 000 bits. 400 ppm and 0.8 UIpp are the ends of the lists that the bench tries, so they mean at least that much.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Lock and adaptation, 18 dB channel, worst of five runs (us) | 200 or less | 131.1 | 131.7 | 140.7 | 141.4 |
| Lock and adaptation, 6 dB channel, worst of five runs (us) | 200 or less | 139.7 | 140.7 | 132.7 | 140.2 |
| Free run and one and two band moves up and down, 18 dB channel (us) | none | 131.1, 123.0, 122.5, 131.0, 130.5 | 131.7, 123.5, 123.0, 131.6, 131.1 | 132.7, 123.5, 123.5, 131.6, 140.7 | 141.4, 133.2, 123.5, 141.2, 140.7 |
| Band found by the band search | none | 19 | 29 | 27 | 5 |
| Frequency offset held, either sign (ppm) | 200 or more | 400 | 400 | 400 | 400 |
| Sinusoidal jitter tolerance at 4 MHz (UIpp) | 0.4 or more (stretch) | 0.8 | 0.8 | 0.8 | 0.8 |
| Estimated margin at 1e-12, 18 dB channel (mV) | 0 or more (stretch) | 72.0 | 59.9 | 85.3 | 68.2 |
| Bits compared after lock, every lock-time run | none | 80000 | 80000 | 80000 | 80000 |
| CPU seconds of the bench, of its characterisation and of the band deck | 300 planned | 586 (501, 58) | 545 (453, 58) | 557 (485, 53) | 531 (446, 56) |

The records are `doc/runs/model_CORNER.txt`, all on commit 7b3eeb8. They hold the band table from its own deck, frequency acquisition that ends in 1024-cycle fine windows and repeats them around its code, and the forced band moves. Each ran every characterisation deck itself, two corners at a time, on eight cores shared with other work, so their CPU seconds are those of a loaded machine. Every closed-loop run had no bit error in its compared bits and no restart, and each forced case found the same band as the free run and made exactly the moves it forces. The ring steps that force them are -6.4 to -10.2% for moves up and +6.6 to +15.2% for moves down. `rx_ctrl` starts its band search from band 16 after every reset, so the starting band does not matter, and each lock time is the worst of a free bring-up and four cases that force one and two band moves each way by stepping the ring after the band search (`doc/model.md`, Lock time from any band). The codes that the lane runs on come from the lane bench's own closed loop, in the table above. On mismatch seed maple at ss_cold, whose error slicer trips 31.6 mV above the summer's offset of -27.5 mV, calibration finds the error slicer's zero at code -19 on the 18 dB channel and -20 on the 6 dB channel, and the lane locks in 125.6 us on both with 400 ppm held and an estimated margin of 84.6 mV (`doc/runs/model_ss_cold_maple.txt`, model).

![Band, fine, DT, IIR, tau and threshold codes against time at tt on the 18 dB channel with two band moves down forced, model, doc/runs/model_tt.txt](doc/training_trace.png)

The training trace above is the case `down2` of the record `doc/runs/model_tt.txt` (commit 7b3eeb8, model), drawn by `make training-trace`: two short fine searches end at the bottom rail after the ring steps, the third ends in band 17 and the long windows refine it, and calibration, CDR lock and the share and tau search follow until the lock flag rises at 130.5 us.

The logic bench (`doc/runs/logic_tt.txt`) runs the Icarus reset test, the module testbenches in Verilator and Icarus, and the closed loop on a model made from stated equations. On commit 7b3eeb8 it printed 0 unknown outputs after reset, 0 module failures over 435 checks and 0 closed-loop failures over 76, in 281.1 CPU seconds on a machine loaded with other records. Frequency acquisition ends within 700 ppm in every case of `tb_freq_acq`, band moves included. `make rtl-lint` maps the logic to about 8 000 generic cells, 1 388 of them flops, in Yosys.

## What is built

Every block of the data and clock path is a hand-written transistor subcircuit in `analog/`, one block a file, with the reason for each size beside the device. `analog/rx_lane.sp` connects them. The kit tables that sized them are in `doc/tables.md`, and the agreed ports, levels and timing between blocks are in `doc/interfaces.md`.

| Block | File | Function |
|---|---|---|
| bias | `analog/bias.sp` | CML tail bias from a replica of the load resistor, so every I·R drop holds over the resistor spread, and current sources copied from the 20 uA reference |
| rx_term | `analog/rx_term.sp` | 50 ohm per side to a replica common mode, fast-charge switch, series isolation and calibration short of the CTLE inputs |
| ctle | `analog/ctle.sp` | Passive low-frequency attenuation, then one source-degenerated CML stage |
| summer | `analog/summer.sp` | Input pair into loads shared with both taps |
| dt_tap | `analog/dt_tap.sp` | Signed 6-bit DT tap, unused current split equally into both loads |
| iir_tap | `analog/iir_tap.sp` | d attenuated into an RC with a 4-bit switched C, then a signed 6-bit Gm tap, with a hold that balances the filter for offset calibration |
| slicer | `analog/slicer.sp` | StrongARM with return-to-zero outputs, SR latch and 6-bit signed trim |
| err_slicer | `analog/err_slicer.sp` | StrongARM with a 7-bit signed threshold of about ±200 mV from a driven R-2R ladder, whose zero the offset calibration finds |
| dfe_sel | `analog/dfe_sel.sp` | One SR latch on both data slicers' RZ outputs, giving d |
| vco | `analog/vco.sp` | Four-stage differential ring at 4 GHz with 5-bit band capacitors |
| idac | `analog/idac.sp` | 8-bit fine-tuning current DAC |
| clkbuf | `analog/clkbuf.sp` | Slicer clocks decided at the crossing of complementary ring phases by a tail-free stage and restored to full swing, and the gated error-slicer clock |
| clkdiv | `analog/clkdiv.sp` | Divide by 4 and 8, and the error slicer's enable |
| bbpd | `analog/bbpd.sp` | Alexander votes, cast only where d[n-1] = d[n] != d[n+1] |
| cp | `analog/cp.sp` | Proportional current steering with acquisition and tracking gears |
| demux | `analog/demux.sp` | 1:4 of every sample stream and retiming of the error bit, each flop with its own complement clock |

The training logic is SystemVerilog in `rtl/`, with `rx_ctrl` as its top (`doc/logic.md`). The C++ link model in `model/` runs it through Verilator in closed loop, with parameters from transistor decks of the same corner (`doc/model.md`). The mismatch table in `bench/mismatch/` gives 16 fixed seeds of input-pair offsets by lane instance name. The slicer bench, the model and the lane read it, the last two at seed 1 (alder). The lane bench trains its codes on the model of its corner before it runs the transistor lane. `signoff/pending` lists every row and part that is not met or not built, with its reason.

## Getting started

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++ with C++17, Catch2 v3 (`libcatch2-dev`), FFTW3 (`libfftw3-dev`), the system Python with Debian's `python3-matplotlib` and `python3-pil` for the plots, Verilator and Icarus Verilog for the logic and the model, Yosys for `make rtl-lint`, and the `signoff` command. `.ci/run` installs the Debian packages and checks that the plot libraries import before anything runs.

| Command | What it does |
|---|---|
| `make` | Builds the measurement tools in `build/meas/` and the link model with the Verilated logic in `build/model/` |
| `make test` | Runs the unit and tool tests of `meas/` and `model/`, the channel check, the plot check, the wire check, the lane check, the load table check, the band table check, the vco middle-band check, the monitor lane check and the front-end deck check, then `signoff run signoff/rx_lane.toml` whole. This is the test command that CI runs |
| `make plot-check` | Runs the plot tools once on the small cases in `tests/cases/`, and the training trace tool on a garbled and a missing trace, which it must refuse |
| `make band-table-check` | Checks the band deck's writer on good inputs and refuses a missing folder, an unknown process and a garbled supply |
| `make wire-check` | Checks that the benches refuse a `WIRE_MULT` that is not a positive number, and that the wire-load table lists missing records and records at the wrong multiplier and exits 1 |
| `make lane-check` | Checks the lane bench's readers of the probe phase, the clock load table and the decisions on the cases in `tests/cases/lane/` (`tests/cases/README.md`) |
| `make lane` | Recorded runs of the lane at the four corners at once into `doc/runs/lane_CORNER.txt`, then draws `doc/eye_CORNER.png` from each |
| `make record BENCH=lane CORNER=tt [LABEL=name]` | Recorded run of one bench at one corner into `doc/runs/BENCH_CORNER[_LABEL].txt` |
| `make lane-record [CORNER=name]` | One recorded lane run (tt unless named) without the picture. `make lane-cpu` is this run at tt, whose record gives the CPU seconds |
| `make lane-no-taps` | Recorded run of the lane at tt on the codes set by hand in `bench/lane/codes_tt.txt` with both tap weights at zero |
| `make lane-step` | Recorded runs of the lane at tt with a maximum time step of 1.5 ps and 3 ps, both at once |
| `make lane-short` | Recorded runs of the lane on the 6 dB channel at tt and ss_hot, each training its codes on that channel, then their eye pictures |
| `make demux-duty` | The demux testbench at 50% and 67.5% clock duty at the four corners, with isolated zeros and ones in every stream, into `doc/runs/demux_CORNER_dutyD.txt` |
| `make clock-hot` | The clock bench once at ff, 0.735 V and 125 C, into `doc/runs/clock_ff_hot.txt` |
| `make band-table-full` | The model's band deck over all 32 bands at tt, compared with the table that the model takes from bands 0 and 31, into `doc/runs/band_full_tt.txt` |
| `make training-trace` | Draws `doc/training_trace.png` from the recorded model run at tt (`make record BENCH=model CORNER=tt` first) |
| `make clock-loads` | Measures the clock loads of the slicers, `err_slicer`, `dfe_sel` and `bbpd` on the full clock deck at every corner and writes `bench/clock/loads.txt`, which the clock bench and the model's clock decks read |
| `make channel-record` | Recorded run of the channel check |
| `make logic` | Reset test, module testbenches and closed-loop bench of the logic |
| `make rtl-lint` | Verilator lint of `rtl/` and a Yosys synthesis with its cell count |
| `make crossed` | Every block testbench at the four crossed corners of `bench/crossed/crossed.toml`, outside CI, into `doc/runs/crossed/` |

Every figure in the documents names the record it comes from. A record holds the commit it ran on, the command, every `name = number` line that the bench printed, the exit status and the CPU seconds of the run (user plus system time of all its processes), and it is written when the run fails too. Note that `signoff sim` exits with 1 while any row of the bench is unmeasured or missed. Read the row lines at the end of the record to see which rows were met. The lane bench trains its own codes, and takes a codes file from `LANE_CODES` in their place, the mismatch seed from `LANE_SEED` (default alder), its maximum time step from `LANE_MAX_STEP` (default `3p` in `bench/ring_step.sh`, which the model's clock and band decks read too), the channel from `LANE_CHANNEL` (18 or 6, default 18, with the codes trained on that channel) and the preamble from `LANE_PREAMBLE` (default 20 bits on the 18 dB channel and 64 on the 6 dB one) when they are set, and the record lists them.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `signoff run signoff/rx_lane.toml` runs the benches at every corner of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the lane is not signed off while any row stands there.

`.ci/run` from a fresh clone on commit 164deb9, on 8 cores with an empty HOME and nothing else running, ended in SIGNOFF OPEN after 2689 s: 45 of 50 spec items met, the five flow rows missed and on the pending list, and 3 of 3 faults caught. Its processes took 14 227 CPU seconds, far over the 11 000 of the plan and more than the 13 685 of the run of commit 8e24a2d, so a machine with 2 cores would need about 119 minutes for the CPU alone and CI is expected to pass its 120-minute limit there (`signoff/pending`, `ci_cpu`). No two-core run was made. In that run each corner's lane bench took 1074 to 1280 CPU s for its deck, 89 to 107 s for its probe and 405 to 469 s for the characterisation that it shares with the model bench, with the trip-point deck (50 to 130 s) and the band-table deck (65 to 72 s). The vco bench took 295 to 490 s, the clock bench 192 to 222 s, the slicer bench 223 to 283 s, the dfe bench 169 to 193 s, the summer bench 92 to 95 s and the err_slicer bench 63 to 66 s a corner. The clock, slicer, err_slicer, summer and vco benches cost less than in the run of commit 8e24a2d, the CTLE fault now reruns only the three decks that reach `ctle`, and the faults check took 276 s of wall time. The band-table deck and the forced band-move runs are new, and the lane deck and its probe took about 15 to 18% more CPU time than in that run for the same deck, which the records made on a lighter load do not show (`doc/runs/lane_*_step3p.txt`). An earlier run of commit 2b06566 ended in SIGNOFF FAIL because the err_slicer bench's common-mode deck had the old `iir_tap` instance line (`doc/notes/err-slicer-bench-hold-port.md`). The limits are an equal copy of the locked file in `signoff/rx_lane.limits.toml`. The lane bench is `bench/lane/lane.sh`. It writes a PRBS7 source with the project's own generator, runs the whole transistor deck through the 18 dB channel, and reads the bits from the demux outputs, aligned to the sent sequence by search. Eye height and width are measured at the summer output at the data sampling instants, and energy from the IP's own supply source.

### Planted faults

Each `[[fault]]` of `signoff/rx_lane.toml` is a patch in `tests/faults/` that the faults check of `signoff run` applies to a copy of the project. The check passes only if the row named by the fault goes from met to missed on that copy. A fault run simulates that row alone, at each of its corners, so each circuit fault names a project row at tt beside the locked row, and the faults are listed longest first because they start only when the spec check ends.

| Patch | Slip | Row |
|---|---|---|
| `freq_acq_farther_band.patch` | The band comparison in `freq_acq` is reversed, so the farther of the two counted bands is kept | logic_modules |
| `slicer_trim_bits_crossed.patch` | Trim bits t3 and t4 are crossed at the slicer's code buffers | offset_residual_tt |
| `ctle_drains_crossed.patch` | The drains of the CTLE input pair are crossed, so the front end inverts the data | ppm_hold_tt |

The logic slip fails the nearer-band checks of `tb_freq_acq`, and the case that forces two band moves down, which starting from the farther band needs a third move and ends on a rail. In a copy of commit 7b3eeb8 with the patch applied, the logic bench printed 30 module failures (12 nearer-band checks and the 3 checks of that case, in Verilator and in Icarus) and 8 closed-loop failures, and rows `logic_modules` and `logic_bench` were missed. That run is not recorded. The crossed trim bits leave the trim range unchanged, because the end codes set every bit, and move the residual offset of the seeds whose calibration ends on codes 8 to 23, to 17.72 mV at seed 15 at tt against the row's 12 mV. The crossed CTLE drains leave lock, calibration and adaptation working, because none of them depends on the data's polarity, but every decision after lock is the complement of the bit sent, so the model's frequency-offset runs end in errors and `ppm_held` falls from 400 to 0 ppm at tt. Both circuit faults were run at tt on commit 4e14737 in a copy of the project (`tests/faults/README.md`). The CTLE fault was run again at tt in a copy of commit 6968292, with the band deck and the forced band-move cases, and `ppm_held` fell from 400 to 0 ppm while both lock-time rows were met (507 CPU s of decks, not recorded). The CTLE fault reruns the model bench at tt, about 370 CPU s when it characterises the corner itself, the logic fault the logic bench (about 220 CPU s) and the trim fault the slicer bench at tt (about 200 CPU s).

## Testbench conditions

The far end is an 800 mVppd source into 100 ohm, 50 ohm a side, with 25 ps edges and 200 fF pads. It starts at zero differential, so the coupling capacitors hold no first-bit charge. The channels in `bench/channel/` are the project's own RLGC models of 6 dB and 18 dB at 4 GHz, with 100 nF coupling capacitors and 200 fF pads at both ends, at nominal values at every corner. No compliance with any standard is claimed. A 250 MHz reference clock reaches the IP's `refclk` port through 50 ohm with 30 ps edges, where it ends on wire load, because the logic it feeds is not in the transistor deck yet, and the 20 uA reference current comes from a separate bench supply, so the IP's supply source carries the IP's current alone.

The code bits, `cal`, `chg`, `en` and `gear` are DC levels or single steps from the bench, standing in for the logic's registers. The lane deck runs ngspice with `gminsteps=0` and `rshunt=1e9` (1 Gohm from every node to ground), for the reasons in `doc/notes/lane-operating-point.md` and `doc/notes/lane-timestep-collapse.md`.

ngspice's devices are silent in transient, so a short run proves no low error rate. Every error count here gives the number of bits compared.

## Documents

| Document | Contents |
|---|---|
| `doc/interfaces.md` | Ports, levels and timing between the blocks |
| `doc/tables.md` | gm/ID and delay tables of the kit |
| `doc/design_review.rst` | Review findings, their fixes and the runs that cover them |
| `doc/logic.md`, `doc/model.md` | The training logic and the link model |
| `doc/notes/` | Design failures met on the way, with cause and fix |
| `bench/channel/README.md` | The channels and their check |
| `bench/clock/README.md` | The clock bench, its load table and its records |
| `bench/err_slicer/README.md` | The error slicer bench, its threshold figures and its records |
| `meas/README.md` | The measurement tools |
| `bench/mismatch/README.md` | The mismatch table and its reader |
| `bench/crossed/README.md` | The crossed corners and what they showed |
| `doc/runs/` | Records of every figure in the documents |
