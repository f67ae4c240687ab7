# Link model

The model in `model/` is a bit-by-bit C++17 simulator of the lane. It sends PRBS bits through the front end, adds the DT and IIR tap feedback at the summer output, takes the slicer decisions at the instants of its own VCO, and closes the analog proportional clock path through the phase detector and charge pump. Every response and table it uses comes from transistor decks of the same corner (`bench/model/characterize.sh`). It runs in two ways. In closed loop (`link_loop`) the Verilated `rx_ctrl` trains every code from supply-good, and the model bench reports lock time, frequency-offset hold, jitter tolerance and margin from these runs. In open loop (`link_model`) the codes come from a lane codes file, as for the comparison with the transistor lane.

## How it steps

Time is a whole number of femtoseconds, and every response lives on a 1 ps grid. The summer output is one node on which responses are superposed: each sent bit adds the front-end pulse response, and each change of d adds the DT and IIR tap responses from the clock edge that decided it. Each response on the node is read at its own delay until it ends, and its final value is then folded into one held sum, so a sample costs one lookup a live response. In closed loop the front end has a node of its own, so calibration and the common-mode start-up can gate it.

Each VCO period is stepped in signal order:

1. The four slicer clocks are placed at 0, 1/4, 1/2 and 3/4 of the period, each with its jitter.
2. The even data slicer samples the summer, and its decision updates d for both taps from that clock edge plus the clock-to-d delay. In the cycles that the divider enables, the error slicer samples at `ck0` plus the `ck_err` skew.
3. The edge slicer at `ck90`, the odd data slicer at `ck180` (which updates d again) and the edge slicer at `ck270` follow.
4. The phase detector votes on both edges of the period, only where d[n-1] = d[n] != d[n+1]. An up vote means the clock samples late.
5. The charge pump turns the votes into a frequency step of the VCO for the next period, in the gear in use. A vote lasts one VCO period, so a step of f Hz moves the phase by 2f/f_vco UI.
6. The divider and demux advance, and the logic's clocks are stepped (see below).

Each block is one class with one stepping call: `FrontEnd`, `DtTap`, `IirTap`, `Summer`, `Slicer`, `ErrorSlicer`, `Bbpd`, `ChargePump`, `Vco`, `Divider`, `Demux` and `JitterSource` in `model/lib/blocks.hpp`. Step and pulse responses are converted by `pulse_from_step` and `step_from_pulse` only. Every random source has its own fixed seed, derived from `--seed` (default 1). Tap weights are checked against their range whenever they are set.

## Parameters

`bench/model/characterize.sh` runs seven decks from `bench/model/` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, at most two ngspice runs at a time, and writes the model's parameter folder (`$SIGNOFF_DIR/model_params`). It fails on an aborted run, an ngspice error or a missing figure, and once a deck has failed it stops the decks still running. A singular matrix or a failed gmin stepping in an operating point passes only when a gmin or source stepping completes after it, before the analysis writes its results (`bench/model/log_check.sh`, tested by `make log-check` on the logs in `tests/cases/characterize/`).

| Parameter | Deck | How it is taken |
|---|---|---|
| Front-end pulse, 18 dB and 6 dB channels | `frontend.sp` | `rx_term`, `ctle` and `summer` on transistors, with both taps at zero weight and `bias`, driven through `bench/channel/link.sp` by 80 bits of PRBS31 (seed 1234567) at 800 mVppd. The model fits a pulse response of 32 cursors at every 1 ps phase by least squares |
| DT tap response | `taps.sp` | `summer`, `dt_tap` and `iir_tap` on transistors, d stepped by the dfe_sel output devices, DT weight 0 and 63 |
| IIR tap response | `taps.sp` | IIR weight 63 at every tau code, for six nominal time constants scaled by the corner's RC |
| Clock to d delay | `decision.sp` | Both data slicers and `dfe_sel`, rising and falling d from each slicer at 100 mVppd |
| Band table | `band.sp`, written by `band_table.sh` | `vco`, `idac`, `cp`, `clkbuf` and `bias`, bands 0 and 31 at fine 0, 128 and 255, one transient a fine code (see Band table below) |
| Charge-pump step in each gear | `clock.sp` | Band 16, fine 128, with up0 and dn0 held for 2 ns in each gear, two periods from 0.7 ns into each state. The model uses these steps at every band |
| `ck_err` skew | `clock.sp` | `ck_err` against the `ck0` edge within a quarter period, the mean of three edges at band 16, fine 128 in the tracking gear, as `meas/clock_skew` takes it in the lane |
| Summer offset with cal high | `trips.sp` | Operating point of the lane's front end, summer, taps at zero weight and five slicers, with the pair offsets of the seed (see below) |
| Slicer trip points at code 0 | `trips.sp` | The same cells, one decision search a slicer |
| Trim step, threshold step | `trips.sp` | The even slicer at trim codes 0 and +31, the error slicer at threshold codes 0 and +63 |

The clock deck and the band deck carry the lane's clock loads at their corner, which `bench/model/clock_loads.sh` writes as `loads.spice` into the deck's folder. The slicers, `err_slicer` and `bbpd` come from the clock bench's load table (`bench/clock/loads.txt`, one line a corner, see `bench/clock/README.md`), and the demux and divider add the loads that `bench/blocks/clock_loads.sp` measured at tt (6.98 fF on `ck0`, 0.58 fF on `ck90`, 5.03 fF on `ck180` and 0.47 fF on `ck270`). Those are scaled at each corner by the table's own change from tt on the same clock, because both are gate charge of the same devices. Held at the tt values, they put the model's skew 1.6 ps from the lane's at ss_hot. The script stops the characterisation when the table is missing, has no single line for the corner or for tt, or holds a value that is not a plain number. The table was measured with the clock bench's stream generators on the clocks, whose two-inverter input is not in the lane, so each clock of the deck carries more than the lane's, by 0.2 to 0.3 fF at tt going by the difference between the table and the block measurement. The lane bench holds the model's skew within 1 ps of the one it measures on its own clocks (row `model_err_skew`, `doc/notes/model-clock-deck-loads.md`).

The summer drives four slicers and the error slicer, which the decks load with 7.5 fF a side. Held StrongARMs cost five times the CPU time for a DT response within 0.5% at tt. The clock deck and the band decks run at the lane's maximum step, because the simulated ring frequency moves with the step size (0.14% between 1 ps and 2 ps at tt) and the model must run at the lane's frequency. The lane deck, its probe and these decks all take that step from `bench/ring_step.sh` (default 3 ps, `LANE_MAX_STEP` to override it).

The clock deck's frequency windows must end inside their state. Each state prints the time left to its end (`state_spare_ps_N`), and the characterisation stops on a window that ran into the next state. The windows of the earlier 24.6 ns deck did, which put its charge-pump steps up to 20 MHz from the settled ones at ss_cold ([Clock deck windows ran into the next state](notes/model-clock-deck-windows.md)).

A front-end response taken from a small step overstates the eye, because the CTLE and summer slow down on full PRBS transitions. Superposed steps gave 177 mVppd with both taps at zero, against 137 mVppd from the lane. The fitted pulse holds the average large-signal response. The pulse is fitted to PRBS31, so the PRBS7 run that it is compared with is not part of the fit. Its residual (4.4 mV rms on the 18 dB channel at tt) is the pattern-dependent part that no linear model holds.

The IIR response is kept as a waveform, so the model evaluates it at data and edge instants alike. `link_model` prints, for every tau code, the number of cursors after which less than 1% of the pulse's sum remains, and fails when that point falls in the last fifth of the record. At tt that is 5 cursors at tau code 0 and 30 at code 15, and at ss_cold 3 and 43.

The decks run two at a time from one queue, longest first. Set `CHARACTERIZE_CHANNELS=18` to characterise the front end on the 18 dB channel alone. The 6 dB deck is then skipped and its response and figures are left out of the folder, so `link_model` and `link_loop` stop with an error on a run on the 6 dB channel. The default, `18 6`, is what the model bench needs. Any other list stops the script.

The lane bench and the model bench characterise each corner with the same six decks (clock, band, taps, 18 dB front end, decision, trip points). Each deck is keyed by the text of the deck, of its input files with the run folder's paths taken out, of the corner's header and of the netlist's cells that the deck reaches, and the first bench to start a deck runs it under a lock in `build/characterize_shared/KEY`. The other bench waits on that lock and copies the finished folder, and its own checks then read the copied log as they would their own. Only a run that ngspice ended with status 0 is shared. A deck taken this way counts 0 CPU s in `model_characterize_cpu_s`, and `model_characterize_shared_decks` gives how many were taken. `make clean` removes the folder, and a changed deck, or a change to a cell that it reaches, gives a new key.

The cells that a deck reaches are those that its files name, and the cells that those name in turn (`bench/model/deck_cells.sh`), with every netlist line outside a subcircuit. The clock and band decks reach `bias`, `vco`, `idac`, `cp` and `clkbuf`, the taps deck `bias`, `summer` and both taps, the decision deck `slicer` and `dfe_sel`, the front-end decks `bias`, `rx_term`, `ctle`, `summer` and both taps, and the trip-point deck those of the front-end decks with `slicer`, `err_slicer` and `dfe_sel`. A planted fault is run in a copy of the project and its build folder, so a fault in one cell reruns only the decks that reach it and takes the others from the spec run of the same corner. The CTLE fault therefore reruns both front-end decks and the trip-point deck.

### CPU time

The maximum time step of three decks was raised where a run against 1 ps showed that the responses hardly move. The clock deck keeps the lane's step (see above), and the 6 dB front end keeps 2 ps, because its sharp edges hold the step down, so 3 ps saved nothing and moved its response 2.5 mV rms from the 1 ps run, against 1.0 mV at 2 ps. The comparisons are one-off deck runs at tt in the deck folders of the run before (schematic).

| Deck | Change | Against a 1 ps run, before and after | CPU s before | CPU s after |
|---|---|---|---|---|
| `frontend.sp`, 18 dB | 2 ps to 3 ps, the lane's step | 0.31 and 0.82 mV rms, 1.1 and 2.8 mV at most, against a fit residual of 4.5 mV rms | 62 | 45 |
| `taps.sp`, IIR runs | 2 ps to 5 ps | tau codes 0 and 15: 0.04 and 0.11 mV rms, 0.4 and 1.1 mV at most, near the d edge | 102 | 57 |
| `decision.sp` | 1 ps to 2 ps | every delay 0.16 to 0.21 ps longer | 14 | 9 |
| `frontend.sp`, 6 dB | none | | 30 | 40 |
| `clock.sp` | none | | 104 | 117 |

The CPU columns are the runs `signoff sim signoff/rx_lane.toml model --corner tt` into `build/try/clean_tt` on commit 5d47d99 and into `build/try/cpu_tt` on commit dedbed1. Both ran on a machine shared by eight jobs, and the unchanged clock and 6 dB decks took 13 and 10 CPU s more in the second, so the load alone moves a deck's time by up to a third. Alone, the changed decks took 38, 57 and 9 CPU s.

| Figure at tt (model, schematic) | Before | After |
|---|---|---|
| Characterisation, CPU s | 310.9 | 267.8 |
| Whole bench, CPU s | not timed (422.5 in `doc/runs/model_tt.txt`) | 306.5 |
| `lock_time_long_us`, `lock_time_short_us` | 123.476, 132.656 | 123.476, 132.656 |
| `ppm_held`, `jtol_4mhz_uipp` | 400, 0.8 | 400, 0.8 |
| `margin_1e12_mv` | 71.39 | 70.38 |
| Codes at lock, 18 dB channel | DT +11, IIR +2 at tau 1, threshold 46, band 18, fine 134 | DT +12, IIR +2 at tau 1, threshold 47, band 18, fine 135 |

At ss_cold the bench on commit dedbed1 (`build/try/cpu_ss_cold`) took 266.6 CPU s to characterise and 308.2 s in all, against 416.1 and 461.4 s in the record of commit 61ae43f. It gave the same lock times as that record (125.016 and 134.164 us), 400 ppm, 0.8 UIpp and 85.18 mV of margin (85.16 mV before).

Records of the model bench made later with these decks, on a machine loaded with 10 to 13 jobs on 8 cores, took 301.5 and 348.3 CPU s at tt and ss_cold (commit 3a0d92c), and the clock deck alone took 124 CPU s at tt. Under such a load the bench is still over the 5 minutes planned for it. The clock deck, then its largest part, was later cut from 24.6 ns to 13.2 ns, and took 81.8 CPU s at tt against 134.8 CPU s for the deck before, in one-off runs side by side (`doc/notes/model-clock-deck-windows.md`).

### Band table

`bench/model/band_table.sh` writes the band deck from `band.sp`: one transient a fine code (0, 128 and 255), each from t = 0, in which only the band steps, from 0 to 31. A fine code step disturbs the fine DAC for nanoseconds, while a band step settles in 0.45 ns. Each band holds 0.1 ns of settling and 1.3 periods of the process's slowest plan, as in the vco bench, and `build/meas/vco_bands` takes each frequency from the whole periods of the four slicer clocks in its window. The result is `band_table.txt` in the parameter folder, a `fine_codes` line and one `band fine hertz` line a point, which the bench also prints as `band_table_B_F_ghz`.

The model reads it with `read_band_table`, which stops on a missing file, a line that is not three numbers, a code that is not one of the three, a point given twice, a band without all three codes, a table without bands 0 and 31, and a table that does not rise with the band and the fine code (`model/tests/codes_test.cpp`, cases in `tests/cases/model/`). Between measured bands the period is interpolated linearly in the band code at each fine code, because the band capacitors are binary weighted, and within a band the frequency is linear between the three codes. A band that the lane bench measures around its chosen code (`vco_table.txt`, below) keeps its own points.

A deck over all 32 bands cost 325 CPU s at tt, so the model takes two. `make band-table-full` runs the same deck over every band at tt and compares it with the table from bands 0 and 31 (`bench/model/band_full.sh`, `build/model/band_check`).

| Figure at tt (schematic) | Value |
|---|---|
| Largest error of the two-band table, fast (band) | +0.10% (band 1) |
| Largest error of the two-band table, slow (band) | -0.59% (band 14) |
| Nearest band to 4 GHz at fine 128, and its frequency | 19, 4.0387 GHz (vco bench: 19, 4.0389 GHz) |
| Least overlap of adjacent bands, fine range over the largest band step | 11.88%, 5.05 (vco bench: 11.88%, 5.06) |
| CPU seconds of the deck over all 32 bands | 324.7 |

The record is `doc/runs/band_full_tt.txt` (commit ad7b355), against `doc/runs/vco_tt.txt` for the vco bench. The error is the band bank's own unevenness between bands 0 and 31, largest in the middle bands. It is within the 3% band step that the band search resolves and the 1.5% margin that the forced cases leave (below). The lane bench measures the band that the logic chooses around its fine code, so the held code does not rest on the interpolation.

Before the band deck, the model took its band table from the clock deck, which measured bands 0 and 8 while the fine DAC recovered from a code step, 7.4% and 5.5% fast, and gave every band the fine shape of band 16 ([Clock deck band points taken while the fine DAC recovered](notes/model-clock-deck-band-points.md)). The clock deck's band points are no longer read.

### Slicer trip points

`bench/model/trips.sp` holds the lane's own cells, taken from `analog/rx_lane.sp` by `characterize.sh` with the wire load of their nets: `bias`, `rx_term`, `ctle`, `summer`, both taps, the four data and edge slicers, the error slicer and `dfe_sel`. Every pair carries its offset from the mismatch table at the lane's seed (`MODEL_SEED`, alder by default, which the lane bench passes from `LANE_SEED`), as in the lane. `cal` is high, so the CTLE inputs rest on `vcm`, both taps are at zero weight, and `en` is low, so the q and d keepers have one DC state.

The operating point gives the summer's own offset at its output, from the CTLE, summer and tap pairs. A current source between `sum_n` and `sum_p` then moves the summer output through its own loads, so every slicer sees the lane's source impedance and common mode. Each decision is one transient from its operating point, with only the slicer under test clocked, read on its `rz` outputs 70 ps after the rising edge. A trip point is the middle of the last bracket, so it is known to half the resolution. A search starts from a window centred on the slicer's own `dvt` and bisects it. When every decision of the window falls on one side, the window widens by its width on the side that no decision reached, and the bisection goes on. The input of each decision is the summer's differential voltage in its operating point, so the trip point is in volts at the summer output.

| Search | Window | Resolution | Decisions at tt |
|---|---|---|---|
| Each of the five slicers at code 0 | 2 mV | 0.5 mV | 2 each |
| Even slicer at trim +31 | 12 mV around code 0 plus 31 times 1.95 mV | 1.5 mV | 3 |
| Error slicer at threshold +63 | 96 mV around code 0 plus 63 times 2.5 mV | 3 mV | 5 |

The model's offset of a slicer is its trip point less the summer offset, so it is the summer signal at which that slicer turns in the lane. The trim step is the even slicer's trip point at +31 less that at 0, over 31, and the threshold step the error slicer's at +63 less that at 0, over 63. The model's own resting summer offset (`frontend_18_rest_mv`, about 2 uV) is not subtracted.

| Corner | Summer offset, cal high | Summer common mode | Offsets even, odd, edge90, edge270, error | Trim step | Threshold step | Decisions | Deck CPU |
|---|---|---|---|---|---|---|---|
| tt | -2.45 mV | 498.6 mV | 6.50, -8.41, -10.12, 8.62, 5.94 mV | 1.972 mV | 2.000 mV | 18 | 66.3 s |
| ss_hot | -1.96 mV | 474.2 mV | 5.98, -8.91, -10.62, 8.12, 5.44 mV | 1.877 mV | 1.906 mV | 18 | 37.9 s |
| ss_cold | -2.76 mV | 476.0 mV | 6.88, -8.10, -9.82, 8.93, 6.25 mV | 1.829 mV | 1.857 mV | 18 | 70.0 s |
| ff_cold | -2.89 mV | 525.6 mV | 6.93, -7.97, -9.68, 9.06, 6.38 mV | 2.109 mV | 2.098 mV | 22 | 60.9 s |

These figures are from the schematic, in the records `doc/runs/model_CORNER.txt` of commit 66e0e13. Each trip point at code 0 lies within 0.5 mV below its slicer's `dvt` at every corner, so the offsets differ from the table's slicer columns mainly by the summer offset. At ff_cold the trim search widened its window once, which cost 4 more decisions. The CPU times were taken on eight cores shared with other records at a load average of about 7, where the unchanged clock deck took 135 to 160 CPU s.

The model bench writes these to `offsets.txt` in `$SIGNOFF_DIR`, one `key value` line each in mV: `even_mv`, `odd_mv`, `edge90_mv`, `edge270_mv`, `error_mv`, `trim_step_mv` and `threshold_step_mv`. A trim of +k raises a slicer's trip point by k trim steps. `read_offsets` rejects a missing or repeated key and a step that is not positive. Runs without `--offsets` have every trip point at zero and a 2 mV step. The bench prints the file as `model_slicer_KEY` figures and, as lines that start with `parameter source:`, the deck and method of every parameter.

## Running it

```
make model model-test
bash bench/model/recorded.sh
```

`make model` builds `build/model/link_model`, `build/model/link_loop` and the closed-loop logic bench, with `rx_ctrl` Verilated from `rtl/rtl.f` into `build/model/verilated`. `make model-test` runs the Catch2 tests, whose last line is `model: N passed, M failed`. `bench/model/recorded.sh` characterises tt from the schematic, runs the model open loop four times and writes `doc/runs/model_open_loop.txt`.

To run the sign-off bench at one corner, use `signoff sim signoff/rx_lane.toml model --corner tt`. It runs `bench/model/model.sh`, which characterises the corner, writes the slicer offsets measured there, and runs `link_loop`. The bench prints these figures (model, not schematic):

| Figure | Meaning |
|---|---|
| `lock_time_long_us`, `lock_time_short_us` | Time from supply-good to the lock flag, which the logic sets only after adaptation, on the 18 dB and 6 dB channels. The worst of five runs, the free run and the four cases that force one and two band moves each way (see Lock time from any band) |
| `ppm_held` | The smaller of the largest positive and the largest negative data-rate offset from the list 200, 400 ppm at which the lane locks and then holds lock with no error over 10 us |
| `jtol_4mhz_uipp` | The largest sinusoidal jitter at 4 MHz from the list 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8 UIpp with no error and no loss of lock, each step held for 10 us (40 periods) after the previous one, on the 18 dB channel after lock. It is applied to every slicer clock. The list ends at 0.8 UIpp, so that figure means at least 0.8 |
| `margin_1e12_mv` | Half the inner opening at the data instants over 80 000 compared bits on the 18 dB channel after lock, read 7.03 sigma of random jitter before and after each instant, less 7.03 sigma of slicer noise |
| `lock_<loss>db_<case>_us`, `_restarts`, `_errors`, `_bits` | Each bring-up (case `free`, `up1`, `down1`, `up2` or `down2`), with the restarts and the errors over 10 us after lock |
| `lock_<loss>db_<case>_band_found`, `_moves`, `_ring_step_pct` | The band that the band search found, the band moves after it, and the forced step of the ring |
| `band_table_<b>_<f>_ghz`, `model_band_table_cpu_s` | The band table's points and the band deck's CPU time (0 when taken from the lane bench's run) |
| `held_plus_<p>ppm`, `held_minus_<p>ppm` | 1 where the lane locked and held at that offset |
| `trips_summer_offset_mv`, `trips_summer_cm_mv` | Differential offset and common mode of the summer output in the trip-point deck's operating point, cal high |
| `trip_even_mv`, `trip_odd_mv`, `trip_edge90_mv`, `trip_edge270_mv`, `trip_err_mv` | Trip point of each slicer at code 0, at the summer output |
| `trip_even_p31_mv`, `trip_err_p63_mv`, `trim_step_mv`, `threshold_step_mv` | Trip points at the end codes searched, and the steps taken from them |
| `trips_decisions`, `trips_unsettled`, `model_trips_cpu_s` | Decisions of the trip-point deck, those whose `rz` outputs were within 80% of the supply when read, and the deck's CPU time (0 when taken from the lane bench's run) |
| `model_slicer_<key>` | Each line of the offsets file given to the model |

Every closed-loop run assumes 1 mV rms of noise at every slicer and 0.01 UI rms of random jitter on every slicer clock, with fixed seeds, and prints both. The bench writes the codes that the logic found on the 18 dB channel, as they stood when the lock flag rose, to `codes_CORNER.txt` in `$SIGNOFF_DIR` in the format of `bench/lane/codes_tt.txt`, and prints them. The charge-pump gear is not in that format. At lock it is the tracking gear.

### Codes for the transistor lane

The lane bench runs the same script as `bash bench/model/model.sh codes` before its transistor deck. In that mode the characterisation takes the 18 dB front end only (`CHARACTERIZE_CHANNELS=18`), and `link_loop --runs codes` makes one bring-up from band 0 on the 18 dB channel with no jitter sweep and no frequency-offset runs. The band that the logic chose is then measured at its fine code and 24 codes either side with `bench/model/band.sp`, the points are written to `vco_table.txt` in the parameter folder, where they take over from the band table in their band, and the logic runs again from reset on the corrected table. The transistor lane holds its fine code, so it needs the ring's frequency at that code to within the tracking gear's reach of about 0.1%, and the interpolation between bands 0 and 31 is off by up to about 0.6% (`doc/notes/model-band-interpolation.md`). The bench prints `model_passes` and each measured point as `vco_band_B_fine_F_ghz`, and the codes of the last pass go to the lane. The model bench itself keeps the interpolated table.

### Lock time from any band

`rx_ctrl` starts its band search from band 16 after every reset, whatever band the ring was in, so a run from another starting band is the same run. What lengthens a bring-up is a band move, which frequency acquisition makes when the fine search ends within 8 codes of a rail. The ring's fine range spans 3.4 to 7 band steps (vco bench, `doc/runs/vco_CORNER.txt`), so a ring that holds still never needs one, and the model forces them. Each forced case steps the ring's frequency by one ratio, at every band and fine code, in the settling time after the band search and before the first fine window, 64 + 7 x 273 + 8.5 reference cycles after `en_o` rises. The band port carries any band table, so a ring whose table is shifted so is one that the netlist allows. The ratio puts the target, in terms of the unstepped table, midway (geometrically) between the guarded fine end of the band before the one forced and that of the band forced, so that the fine search ends at a rail in the band found and in every band after it until the forced one. The cases are one and two moves up (`up1`, `up2`) and down (`down1`, `down2`), on both channels. The bench stops when a case finds another band than the free run or makes other moves than it forces, and when a forced band falls outside 0 to 31. `lock_time_long_us` and `lock_time_short_us` are the worst of the free run and the four cases on each channel, and each case's lock time, band found, moves and step are printed.

Frequency acquisition decides band moves after 5 short fine windows and ends with 4 long windows, and it searches the codes around its result again while the sequencer waits for the common mode (`doc/logic.md`). The bias state therefore ends at 49.2 us in the free run, when a repeat finishes, at 40.6 us with one move and at 48.6 us with two, when the acquisition itself finishes. The cases differ in lock time by those ends and by the points that the share and tau search visits.

The model bench also writes the codes of the `down2` case on the 18 dB channel every 0.1 us to `training_trace.txt` in `$SIGNOFF_DIR`, and `make training-trace` draws them from the record at tt into `doc/training_trace.png`.

![Band, fine, DT, IIR, tau and threshold codes against time at tt on the 18 dB channel, two band moves down forced, model, doc/runs/model_tt.txt](training_trace.png)

The picture is drawn from the run of the record `doc/runs/model_tt.txt` (commit 7b3eeb8, model). The band search ends on band 19 by 8 us, and the ring then steps 11.6% fast. The short windows put the fine prefix at the bottom rail in bands 19 and 18, which moves the band at 16.0 and 24.0 us, and at fine 24 in band 17 at 32.0 us. The long windows then try fine 24, 28, 26 and 25 and end on fine 24 at 48.7 us, when the bias state ends. Calibration takes the trims at IIR weights 0, +63 and -63, the CDR locks, and the share and tau search visits its grid and refinements with the threshold bisected at every point. The lock flag rises at 130.5 us.

### Closed-loop results

These are model figures, from parameters characterised on the schematic, with slicer offsets and steps measured in the lane netlist at seed alder, 1 mV rms of slicer noise and 0.01 UI rms of random jitter. The records are `doc/runs/model_CORNER.txt`, one run of `signoff sim signoff/rx_lane.toml model --corner CORNER` each, all on commit 7b3eeb8, with frequency acquisition ending in 1024-cycle windows.

| Figure | Limit of the specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `lock_time_long_us`, worst of five runs | 200 us | 131.1 | 131.7 | 140.7 | 141.4 |
| `lock_time_short_us`, worst of five runs | 200 us | 139.7 | 140.7 | 132.7 | 140.2 |
| 18 dB channel: free, `up1`, `down1`, `up2`, `down2` (us) | | 131.1, 123.0, 122.5, 131.0, 130.5 | 131.7, 123.5, 123.0, 131.6, 131.1 | 132.7, 123.5, 123.5, 131.6, 140.7 | 141.4, 133.2, 123.5, 141.2, 140.7 |
| 6 dB channel: free, `up1`, `down1`, `up2`, `down2` (us) | | 131.2, 131.7, 122.5, 130.5, 139.7 | 131.7, 132.7, 132.2, 140.7, 140.2 | 132.7, 124.0, 123.5, 131.6, 131.6 | 132.2, 133.2, 123.5, 132.1, 140.2 |
| Band found, and ring steps of `up1`, `down1`, `up2`, `down2` (%) | | 19; -8.19, +9.14, -10.24, +11.56 | 29; -6.73, +6.62, -9.62, +9.89 | 27; -6.41, +9.93, -9.24, +13.20 | 5; -8.37, +13.38, -9.82, +15.18 |
| `ppm_held` | 200 ppm | 400, the end of the list | 400 | 400 | 400 |
| `jtol_4mhz_uipp` (stretch) | 0.4 UIpp | 0.8, the end of the list | 0.8 | 0.8 | 0.8 |
| `margin_1e12_mv` (stretch), estimate | 0 mV | 72.0 | 59.9 | 85.3 | 68.2 |
| Errors over 80 000 bits after lock, each of the 10 lock-time runs | none | 0 | 0 | 0 | 0 |
| Restarts in every run | none | 0 | 0 | 0 | 0 |
| CPU time of the characterisation, the band deck, and the bench | | 501 s, 58 s, 586 s | 453 s, 58 s, 545 s | 485 s, 53 s, 557 s | 446 s, 56 s, 531 s |

Every record ran all seven decks itself, two corners at a time, on eight cores shared with other work, so the CPU times are those of a loaded machine. The band deck took 53 to 58 CPU s a corner. The free runs end the bias state at 49.2 us, when a repeat of the long-window search finishes, and the runs with one band move at 40.6 us, so one move locks about 8 us sooner than none. The records with 384-cycle fine windows alone (commits c598558 to 17a51a2) gave 128.3 to 139.0 us, with the bias state ending at 46.4 us in every case. The records before the band deck and the forced cases (commit 7454ea7, with the clock deck's band points and 1024-cycle fine windows) gave 124.1 to 134.8 us on the 18 dB channel and 124.6 to 125.6 us on the 6 dB channel, from the free run alone.

Before the slicer parameters were measured (records of commit 9a8db08, with the table's slicer offsets and 2 mV steps), the lock times were 123.5 and 132.6 us at tt, 124.0 at ss_hot, 125.0 at ss_cold and 133.1 and 133.2 us at ff_cold, and the margins 71.0, 61.2, 85.5 and 68.0 mV. The paragraphs below describe a bring-up on commit 4f94465, before the VCO and wire-load changes and the new acquisition timing, whose later phases have kept their order and about their lengths. In the record at tt the free run on the 18 dB channel now spends 49.3 us in bias, 5.8 us in calibration, 1.6 us in the lock state and 74.5 us in the share and tau search, and the lock flag rises at 131.1 us on band 19 with fine 115.

At tt the bring-up on the 18 dB channel spent 42.2 us in bias with frequency acquisition alongside, 4.6 us in calibration, 4.2 us in the lock state and 74.5 us in the share and tau search, and the lock flag rose at 125.5 us on band 15 with fine 114. On the 6 dB channel the search took 83.7 us, because its best point lay inside the grid and every refinement point was visited. The codes found on the 18 dB channel were DT weight +11, IIR weight +4 at tau code 1, trims -3, +5, +5 and -4 (even, odd, edge90, edge270), error threshold 47, band 15 and fine 114. The trims are within one step of the values that cancel the alder offsets (+4.3, -10.6, -12.3 and +6.4 mV). On the 6 dB channel the logic chose DT weight 0 and IIR weight -1 at tau code 9, with threshold 60.

At ss_cold the bias state took 76.0 us, against 42.2 us at tt, and the lock flag rose at 158.8 us on the 18 dB channel and 158.3 us on the 6 dB channel, on band 24. The codes found on the 18 dB channel were DT weight +6, IIR weight +1 at tau code 1, trims -3, +5, +6 and -4, error threshold 53, band 24 and fine 33. Note that these figures at ss_cold hold only since the model fix in `doc/notes/model-tap-weight-held-d.md`. Before it, the 6 dB channel at ss_cold had 14 873 errors in 80 002 bits after the lock flag rose and the jitter sweep stopped at 0.4 UIpp.

The closed loop took about 40 CPU seconds of the bench, so the characterisation sets its CPU time.

You can also run the model on a parameter folder of your own, open or closed loop:

```
build/model/link_model --params build/recorded/model/model_params --codes bench/lane/codes_tt.txt
build/model/link_loop --params build/recorded/model/model_params --offsets offsets.txt --codes-out codes.txt
```

`link_model` takes these options:

| Option | Default | Meaning |
|---|---|---|
| `--params` | required | Parameter folder from `characterize.sh` |
| `--codes` | required | Codes in the lane's format (`bench/lane/codes_tt.txt`) |
| `--offsets` | none | Slicer trip points, as above |
| `--channel` | 18 | Channel loss in dB, 18 or 6 |
| `--preamble`, `--compared`, `--tail` | 128, 136, 16 | Bit plan. The lane bench passes its own preamble, 32 bits on the 18 dB channel and 64 on the 6 dB one |
| `--eye-bits` | 136 | Compared bits kept as a waveform for the eye width |
| `--noise-mv` | 0 | Input-referred noise of every slicer, rms |
| `--rj-ui`, `--sj-uipp`, `--sj-mhz` | 0 | Random jitter (rms) and sinusoidal jitter of every slicer clock |
| `--seed` | 1 | Seed of every random source |
| `--reference-eye-mv` | none | Eye height to compare with, for `eye_model_error_pct` |

`link_loop` takes `--params`, `--offsets`, `--corner` (the name in the codes file), `--codes-out`, `--noise-mv` (default 1), `--rj-ui` (default 0.01) and `--runs` (`all`, the default, or `codes` for the lane's single bring-up).

`link_model` also keeps the summer voltage at every error-slicer instant of the eye window, noise-free, with the even decision it pairs with. It prints the error-slicer eye on those samples in port codes (`err_upper_edge_port_code`, `err_lower_edge_port_code`, with `err_lowest_one_mv` and `err_highest_zero_mv`) and the hits of each level at the threshold of the codes file (`err_upper_hits`, `err_lower_hits`). Note that these samples fall on other bits of the pattern than the lane's error samples, because the model's demux words do not start on the lane's bit, so they are the model's own error-slicer eye and not a bit-by-bit comparison with the lane.

`margin_scan` runs the eye-margin monitor on the model of a corner. It takes `--params`, `--offsets`, `--netlist`, `--channel` (18 or 6), `--noise-mv` (default 1), `--rj-ui` (default 0.01) and `--out`. It brings the logic up from band 0, writes 1 to MONCMD 2 us after lock, records the summer at the error-slicer instants until the sweep ends, and prints the monitor's edges, the model's own edges on the same samples (`model/lib/margin.cpp`) and the bit errors over the sweep. The table at `--out` gives the hit ratio of each level at every port code. `bench/margin/scan.sh` runs it after training the corner as the lane bench does (`make margin-scan`).

The open-loop run follows the lane bench: the source starts at 0.5 ns, the charge pump is in the acquisition gear for the preamble (32 bits in the lane bench on the 18 dB channel) and in the tracking gear after it, and the VCO starts at 0.32 ns. Eye height and width use the measurement tools' definition (`meas/lib/eye.cpp`) over the data instants of the lane's eye window, so `eye_height_mv` is the inner differential opening at the summer output at the data sampling instants over the compared bits. `eye_height_all_bits_mv` is the opening at the nominal instants over every compared bit of a long run. Errors are counted on the data decisions in the same window, aligned to the sent bits.

## Agreement with the transistor lane

The lane bench runs the open-loop model on the same bits, codes and slicer offsets as its transistor lane, with no noise and no jitter, because ngspice's devices are silent in transient, and prints `eye_model_error_pct`, the model's eye height against the lane's. Both eyes are taken at the summer output over the same 136 compared bits.

| Corner | Lane eye height | Model eye height | Agreement | Lane eye width | Model eye width | Errors, lane and model |
|---|---|---|---|---|---|---|
| tt | 153.9 mVppd | 168.1 mVppd | 9.3% | 0.83 UI | 0.87 UI | 0 of 136 and 0 of 136 |
| ss_hot | 138.1 mVppd | 148.9 mVppd | 7.8% | 0.85 UI | 0.92 UI | 0 of 136 and 0 of 136 |
| ss_cold | 183.8 mVppd | 196.6 mVppd | 7.0% | 0.81 UI | 0.88 UI | 0 of 136 and 0 of 137 |
| ff_cold | 161.6 mVppd | 170.8 mVppd | 5.7% | 0.85 UI | 0.88 UI | 0 of 136 and 0 of 136 |

The lane figures are schematic and the model figures model, both from the records `doc/runs/lane_CORNER.txt` (commit 420b939, with the start-phase probe of the lane bench). All four meet the 20% of the specification's `model_agreement` row. The model's eye is the taller at every corner. Its front-end pulse is fitted to PRBS31 and leaves the pattern-dependent part out (4.4 mV rms at tt), and the lane carries the CTLE, summer and tap pair offsets of seed alder, which the model of those records left out. The model now takes them in through the slicer offsets measured in the lane netlist, and no lane record has been made since. Before the probe, the lane at ss_hot started 0.4 UI from its lock phase and had not pulled it in by the end of the compared bits, and the agreement there was 117.8% with a 32-bit preamble and 37.4% with a 64-bit one (`doc/notes/lane-start-phase.md`).

Earlier comparisons at tt on codes set by hand, in `doc/runs/model_open_loop.txt`, gave 1.6% with `codes_tt.txt` and 15.1% with both taps at zero, on a lane whose summer has since changed.

On the 6 dB channel the lane records `doc/runs/lane_tt_short6db.txt` and `lane_ss_hot_short6db.txt` (commit 9861a51) agree with the model within 1.7% and 2.5%. With codes not trained there, the model gives 318.8 mVppd and 0.92 UI with both taps at zero, and 224.8 mVppd and 0.91 UI with the codes of `codes_tt.txt`, which were set for the 18 dB channel and over-cancel its small first post-cursor (model, tt, same recorded runs).

## Speed

A run of 100 144 bits took 11.8 CPU seconds, or about 8 500 bits a CPU second, against 4.7 CPU seconds a bit for the transistor lane, so the model is about 40 000 times faster. The characterisation is not included. `doc/runs/model_open_loop.txt` names the run, the commit and the command.

The same long run with 1 mV rms of slicer noise and 0.01 UI rms of random jitter on every slicer clock had no error in 99 999 compared bits, with 152.3 mVppd of opening at the sampling instants over all of them (160.2 mVppd without noise and jitter). This is a model estimate and proves no low error rate.

## Closed loop

`model/loop/rx_ctrl_logic.cpp` wraps the Verilated `rx_ctrl`, built with `ErrSlot` = 2 and its assertions on, and `Link::run_loop` steps it with the lane from supply-good. The clocks are driven as follows:

| Clock | Source in the model | Order |
|---|---|---|
| `clk_ref_i` | 250 MHz from the model's own reference, from time zero | Each edge is stepped at its time, ahead of any VCO period that starts later. `rst_ref_ni` is held low over the first two reference cycles |
| `clk_1g_i` | `ck0` divided by 4, high for two `ck0` periods (every 8 UI) | At the rising edge, `dmx_i` holds the last complete demux word (dout0 to dout15 as in `doc/interfaces.md`) and `err_i` the error-slicer decision taken with its even bit in slot `ErrSlot` (dout2) |
| `clk_rec_i` | `ck0` divided by 8, rising with `clk_1g_i` (every 16 UI) | Rises and falls at `ck0` periods together with `clk_1g_i`, and both are set before one evaluation |

After every evaluation the codes are decoded from the ports (sign and magnitude as in the port table) and applied at once: tap weights and tau, slicer trims, error threshold, band and fine code, and the charge-pump gear from `gear_o`. A tap weight that changes while d is held moves the summer at once by the change of the held tap output (`doc/notes/model-tap-weight-held-d.md`). The analog controls act as follows:

| Port | In the model |
|---|---|
| `en_o` | Low stops the VCO, so only the reference clock runs |
| `chg_o` | The pad common mode starts at 0 V at supply-good and settles towards `vcm` (0.5 V) with a time constant of 4 us while `chg_o` is high and 210 us while it is low. The front end's gain is 1 while the common mode is within 20 mV of `vcm`, 0 beyond 60 mV, and linear between. The 4 us follows from the fast-charge path settling within 5 mV in 18 us at tt (`doc/notes/rx_term-charge-through-termination.md`), and the 210 us is the coupling network's own |
| `cal_o` | The front end is cut from the summer, because `rx_term` isolates the CTLE gates from the pads and ties them to `vcm`. The slicers then see the resting summer voltage, the taps and their own trip points |
| `iir_hold_o` | Honoured only when the netlist given with `--netlist` has the hold: `iir_tap` has a port `hold`, `rx_lane` a port `iir_hold`, and `rx_lane`'s instance of `iir_tap` takes `iir_hold` at the position of `hold`. The model then holds the IIR filter input at its mid level (zero differential) from the next `ck0` edge while it is high, so the IIR tap adds no signal at any weight, which is what calibration at IIR weights of +63 and -63 expects. Otherwise the tap keeps running in calibration, as the transistors would. The IIR pair's own offset is not modelled |
| `gear_o` | Charge-pump gear |

A run can also stop the far end (the host that stops sending, after which the source sends zero differential), offset the data rate in ppm, and ramp the ring's frequency away from its table (a drift), each from a set time.

The closed-loop logic bench (`bench/logic/closed_loop_bench.cpp`, run by `bench/logic/logic.sh`) uses the same loop on a lane made from stated equations (`model/lib/synthetic.cpp`) instead of transistor decks, because the logic bench runs at no corner. `doc/logic.md` lists its cases.

## Interface to the logic

`model/lib/logic_port.hpp` holds `RxCtrlPorts`, one member for every port of `rx_ctrl` with the same name. `Link::connect_logic` takes a function that copies these inputs into the Verilated top, evaluates it and copies its outputs back. Open-loop runs leave it unconnected and use the codes file.

## What is not built

- The trim step is measured on the even slicer and for positive codes only, and the threshold step for positive codes only, and the model takes one straight line through code 0 for both signs.
- A slicer's trip point in the model does not depend on its recent decisions, which in the lane move it through slow nodes such as the trim gates (`doc/notes/model-trips-stop-resume.md`).
- Sinusoidal jitter is applied to the slicer clocks, not to the sent data, and the tolerance list ends at 0.8 UIpp.
- The 6 dB channel is characterised, but no transistor lane run on it exists to compare with.
