# Measurement tools

The tools in `meas/` turn the ngspice waveforms of the lane benches into the figures that the sign-off rows are judged on. Each tool reads one waveform table, prints its results on stdout as `name = number` lines and nothing else, and writes its progress on stderr. A missing file, a missing column, a short row or a cell that is not a number stops the tool with a message on stderr and a non-zero exit, so a bench never reads a figure from a broken run.

The code is a small library in `lib/`, one executable per file in `tools/`, and Catch2 tests in `tests/`. The channel checks in `lib/channel*` and `tools/channel_check.cpp` are built the same way.

## Building and testing

You need g++ with C++17, Catch2 v3 (`libcatch2-dev`) and FFTW3 (`libfftw3-dev`).

```
make -C meas            # tools into build/meas/NAME, tests into build/meas/meas_tests
make -C meas test       # runs the tests
```

Every `tools/NAME.cpp` becomes `build/meas/NAME`, and every `tests/*_test.cpp` goes into one test binary. The last line of `make -C meas test` on stdout is `meas: N passed, M failed`, counting test cases, and the target fails when M is not zero. You can move the output with `BUILD=DIR`, where a relative DIR is taken from `meas/`, so a top-level Makefile should pass an absolute path.

Most tests write their inputs to a temporary folder and remove it afterwards. The tool tests in `tests/tools_test.cpp` run the built tools as processes on the small tables in `tests/cases/` at the project root, whose answers are known by construction (see `tests/cases/README.md`), so `make -C meas test` builds the tools first. They take the tools from the folder of the test binary, or from the folder named by `MEAS_TOOLS`, which lets you run the same tests against another build of a tool.

## Waveform input

The tools read tables written by `wrdata` after `set wr_singlescale` and `set wr_vecnames`. The first line holds the vector names and must start with `time`, and every later line holds one number per name. Columns are picked by name on the command line (for example `v(xdut.sum_p)` or `i(vdd_ip)`), and names match without regard to case. Time steps may be uneven, and values between rows are interpolated linearly. A table must have at least two rows, and time must never decrease.

A threshold crossing is placed by linear interpolation between the two rows around it. A rising crossing is a step from below the threshold to at or above it.

## Tools

| Tool | Figures |
|---|---|
| `lane_codes` | `code_KEY` for every code |
| `prbs_pwl` | `bits`, `source_end_s` |
| `bit_check` | `errors`, `bits`, `align_offset`, `edge_ones_fraction` |
| `eye` | `eye_height_mv`, `eye_width_ui`, `eye_samples`, `eye_center_offset_ui` |
| `energy` | `energy_pj_per_bit`, `supply_current_ma` |
| `wave_stats` | `NAME_mean`, `NAME_min`, `NAME_max` |
| `votes` | `votes_up`, `votes_down`, `vote_balance` |
| `tap_step` | `NAME_reach_mv`, `NAME_tau_ui`, `NAME_fit_err_pct` or `NAME_settle_ps` |
| `summer_gain` | `NAME`, `NAME_offset_mv` |
| `ladder_check` | `ladder_error_db`, `ladder_error_deg`, `ladder_holds_ghz` (described in `bench/channel/README.md`) |
| `clock_skew` | `quad_error_ps`, `ck90_error_ps`, `ck180_error_ps`, `ck270_error_ps`, `err_skew_ps` |
| `err_threshold` | `full_scale_mv`, `threshold_step_mv`, `threshold_dnl_lsb`, `threshold_settle_ns` and more (described in `bench/err_slicer/README.md`) |
| `err_hits` | `err_samples`, `err_ones`, `err_zeros`, `err_upper_hits`, `err_lower_hits` |

Every option is written `--name value`. An unknown or repeated option is an error.

### lane_codes

`lane_codes --codes FILE --out FILE` turns a code file such as `bench/lane/codes_tt.txt` into the DC bit sources of the lane deck. A code file holds one `key value` line for each code below, in any order. Blank lines and lines that start with `#` are skipped. A missing, repeated or unknown key, a value that is not a plain whole number, a second value on a line and a value out of range all stop the tool before anything is written.

| Key | Range | Bit sources |
|---|---|---|
| `dt_weight` | 0 to 63 | `dw0` to `dw5` |
| `dt_sign` | 0 or 1 | `dsgn` |
| `iir_weight` | 0 to 63 | `iw0` to `iw5` |
| `iir_sign` | 0 or 1 | `isgn` |
| `iir_tau` | 0 to 15 | `it0` to `it3` |
| `trim_even`, `trim_odd`, `trim_edge90`, `trim_edge270` | -31 to 31 | `et`, `ot`, `xt`, `yt` 0 to 4, sign bit 5 |
| `err_threshold` | -63 to 63 | `h0` to `h5`, sign bit `h6` |
| `band` | 0 to 31 | `b0` to `b4` |
| `fine` | 0 to 255 | `f0` to `f7` |

A signed code is written as its magnitude with the sign bit set for a negative value. Each bit is a source `Vc_NODE NODE 0` at `{vdd}` or 0. The tool prints every code as `code_KEY`, so a run's record shows the codes it used.

### prbs_pwl

`prbs_pwl` writes the far-end source of a bench as two PWL voltage sources and the list of sent bits.

| Option | Default | Meaning |
|---|---|---|
| `--pattern` | `prbs7` | `prbs7` (x^7 + x^6 + 1) or `prbs31` (x^31 + x^28 + 1) |
| `--bits` | required | Number of bits sent |
| `--seed` | 1 | Nonzero start state of the LFSR |
| `--rate` | 8e9 | Bit rate in b/s |
| `--edge` | 25e-12 | 20 to 80 percent time in s |
| `--swing` | 0.8 | Differential swing in Vppd into a matched 100 ohm load |
| `--delay` | 1e-9 | Start of the first bit in s |
| `--cm` | 0 | Common mode of both sides in V |
| `--names` | `vtx_p,vtx_n` | Names of the two sources |
| `--nodes` | `tx_p,tx_n` | Positive nodes of the two sources, the negative node being 0 |
| `--out` | required | SPICE file for `.include` |
| `--bits-out` | none | Sent bits, one 0 or 1 a line, first sent first |

The LFSR shifts its feedback bit in and sends it, so seed 1 of PRBS7 starts with `0000011000010100`. Bit i starts at `delay + i/rate`, and each change of level is a linear ramp of `edge/0.6` from that boundary. Each side moves by `swing/2` around the common mode, so the open-circuit differential swing is twice `--swing`, as the 50 ohm source resistors halve it. A 1 makes `tx_p` positive. Both sides sit at the common mode until the delay, so the first ramp goes from zero differential to half the swing. Continuation lines start with `+` and stay under 200 characters. `source_end_s` is the end of the last bit.

### err_hits

`err_hits` counts the error slicer's hits of each level in a lane waveform. It reads the 16 demux outputs (`--bus`) and the error bit (`--err`, `v(errq)`) a fixed delay after each rising crossing of `--clock`, from `--from` on, with the options and defaults of `bit_check`. The error bit pairs with the even data bit on `dout` of `--slot` (default 2) of the same word. A +1 bit whose error bit is low lies below the threshold and counts in `err_upper_hits`, and a -1 bit whose error bit is high lies above it and counts in `err_lower_hits`. A missing column, no word, or a slot outside 0 to 3 stops the tool.

### bit_check

`bit_check` rebuilds the received data from the demux outputs and compares it with the sent bits.

| Option | Default | Meaning |
|---|---|---|
| `--wave` | required | Waveform table |
| `--clock` | required | Column of `clk1g` |
| `--bus` | | Prefix of the 16 outputs. `v(dout` reads `v(dout0)` to `v(dout15)` |
| `--cols` | | The 16 output columns as a comma list, instead of `--bus` |
| `--threshold` | 0.35 | Logic threshold of the clock and of the outputs in V |
| `--sample-delay` | 0.5e-9 | Time after each rising clock crossing at which the outputs are read |
| `--from` | 0 | Earliest read time of a compared word |
| `--bits` | required | Sent bits from `prbs_pwl` |
| `--pattern` | `prbs7` | Pattern whose period bounds the alignment search |

The data bits of a word in time order are `dout0`, `dout4`, `dout1`, `dout5`, `dout2`, `dout6`, `dout3`, `dout7`. The received stream is compared with the sent bits at every offset within one pattern period, and the offset with the fewest errors is kept (the earliest among equals). The sent bits must repeat with the pattern period, which catches a wrong `--pattern` or bits file. `align_offset` is the index of the sent bit that matches the first compared bit.

Note that the check never inverts the received data to find a better match. A lane that inverts the polarity is reported with about half of its bits in error. Fewer than 8 words after `--from` is an error.

`edge_ones_fraction` is the share of ones among the edge samples `dout8` to `dout15` of the compared words.

### eye

`eye` measures the inner eye at the summer output at the data sampling instants.

| Option | Default | Meaning |
|---|---|---|
| `--wave` | required | Waveform table |
| `--pos`, `--neg` | required | Summer outputs. The signal is pos minus neg |
| `--clocks` | required | `ck0` and `ck180` columns |
| `--vth` | 0.35 | Clock threshold in V |
| `--from`, `--to` | required | Window of sampling instants in s |
| `--bits` | required | Sent bits |
| `--first-bit` | required | Sent bit of the first compared bit, `align_offset` of `bit_check` |
| `--count` | required | Number of compared bits, `bits` of `bit_check` |
| `--pattern` | `prbs7` | Pattern whose period bounds the alignment search |
| `--ui` | 125e-12 | Unit interval in s |
| `--steps` | 64 | Phase steps a UI in the width scan, even |
| `--plot-data` | none | File of the folded waveform for `tools/plot_eye.py` |

Each rising crossing of either clock inside the window is a sampling instant, and the instants of both clocks in time order are consecutive bits. The eye is measured over the bits that `bit_check` compared, not over the window. The signs of the signal at all instants of the window are aligned to the sent bits within one pattern period, and the run of `--count` instants that starts at the first compared bit is kept. The window must hold that run exactly once, or the tool stops. The kept instants are aligned again to the sent bits at the offset with the most agreement, which is full agreement for an error-free eye. Sign disagreements are reported on stderr.

Eye height is the lowest sample of a 1 minus the highest sample of a 0, in mV, and is negative for a closed eye. For the width, every instant is moved by the same phase from -0.5 to +0.5 UI in steps of 1/steps UI, and the opening is measured again with the same bits. `eye_width_ui` is the span of phases around the nominal instant over which the opening stays above zero, with its ends interpolated between steps and clamped at plus or minus 0.5 UI. `eye_center_offset_ui` is the middle of that span, positive when the eye centre is later than the clock. A closed eye has zero width and zero centre offset. `eye_samples` is the number of kept instants, which equals `--count`. The waveform must extend half a UI beyond the first and the last instant.

The plot data has the header `trace offset_ui diff_mv bit` and one UI of waveform either side of each instant.

### energy

`energy` takes the supply current of the IP from the bench source that feeds it (`--current`), with `--vdd`, `--rate` (default 8e9), `--from` and `--to`. The current is averaged over the window with the uneven time steps weighted. ngspice gives a voltage source that delivers power a negative current, so the mean must be negative. `supply_current_ma` is the delivered current (minus the mean) and `energy_pj_per_bit` is that current times VDD over the bit rate. A mean of zero or above is an error, because it comes from a source written the wrong way round or from the wrong column.

### wave_stats

`wave_stats` prints the time-weighted mean, the minimum and the maximum of `--col`, or of `--col` minus `--minus`, between `--from` and `--to`. The figures are named from `--name` and multiplied by `--scale` (default 1, and 1000 for mV).

### votes

`votes` counts the rising crossings of `--threshold` (default 0.35) inside `--from` and `--to` on each column of `--cols`, which come in up and down pairs (`up0,dn0,up1,dn1`). `vote_balance` is (up - down)/(up + down), and 0 when there are no votes. Votes on consecutive cycles merge into one longer pulse, so give `--pulse` with the `ck0` period (250e-12) to count each high interval as its length in pulses.

### tap_step

`tap_step` measures one tap step at the summer output. The signal is `--pos` minus `--neg`, and the step starts at the first crossing of `--vth` by the column `--d` between `--from` and `--to`. The start level is the mean over `--before` (default 50e-12 s) ahead of that edge, up to a fifth of it before the edge.

With `--shape exponential` the tool fits v(t) = final + (start - final) exp(-(t - edge)/tau) with the edge and the start held, from `--skip` UI (default 0.5) after the edge to `--to`. `NAME_fit_err_pct` is the largest misfit over that window as a share of the step, so a clipped or delayed tail shows as a large error. With `--shape step` the final level is the mean over the last `--before` of the window, and `NAME_settle_ps` is the time from the edge to 90% of the step.

`NAME_reach_mv` is half the step in mV, positive when a rising d moves the output down, which is a positive weight in y = x - w·d. `--ui` (default 125e-12) sets the unit of `NAME_tau_ui`. A window without a d edge, a step under 1 uV or a tau at the end of the search range is an error.

### summer_gain

`summer_gain` fits a line to the summer output (`--out-pos` minus `--out-neg`) against its input (`--in-pos` minus `--in-neg`) over the samples between `--from` and `--to` whose input lies within `--limit` V of zero. The input must sweep past half the limit on both sides. `NAME` (default `summer_gain`) is the slope and `NAME_offset_mv` the output at zero input.
### clock_skew

`clock_skew` measures the spacing of the four slicer clocks and the skew of the error-slicer clock. `--clocks` names the `ck0`, `ck90`, `ck180` and `ck270` columns in that order, and `--err` the `ck_err` column, with `--threshold` (default 0.35), `--from` and `--to`. The period is taken from the rising edges of `ck0` in the window, of which there must be at least three. For each later phase k, the first rising edge in each `ck0` period is found, and `ckK_error_ps` is the mean spacing minus k quarter periods, positive when the phase is late. A period with no edge of a phase is an error. `quad_error_ps` is the largest magnitude of the three. `err_skew_ps` is the mean delay of each rising edge of `ck_err` after the nearest `ck0` edge within a quarter period, negative when `ck_err` runs ahead, and a window with no such edge is an error.

With `--overlap A,B`, `clock_skew` also prints `clock_ghz`, the duty of each clock over whole cycles (`duty_ck0_pct` to `duty_ck270_pct`, `duty_min_pct`, `duty_max_pct`) and `overlap_ps`, the time in each cycle of A that A and B are both high. With `--stage-in` and `--stage-out`, two lists of equal length that pair each stage input with its output, it prints `headroom_mv`: the lowest peak of any input over the cycles of its output, less the highest input level at which an output crosses the threshold. `--stage-edge fall` takes that level on falling output edges only, for a stage whose rising edge is made by another input (default `both`). An output with fewer than two crossings each way in the window is an error.

## Eye plot

`tools/plot_eye.py` draws the plot data of `eye` as a 600 by 400 PNG, with ones and zeros in two colours.

```
tools/plot_eye.py eye.dat --out eye_tt.png --title "18 dB channel, tt"
```

It runs on the system Python with Debian's `python3-matplotlib` and `python3-pil`. `make plot-check` runs it and `tools/plot_channel.py` once on the small cases in `tests/cases/` and fails if either tool fails or writes no PNG.

## Slicer and mismatch tools

| Tool | Figures |
|---|---|
| `mismatch_table` | none; writes `bench/mismatch/offsets.txt` |
| `mismatch_params` | none; prints the `.param` lines of one seed |
| `slicer_trim` | `trim_positive_mv`, `trim_negative_mv`, `trim_lsb_mv`, `trip_code0_mv`, `trip_per_dvt`, `residual_offset_mv`, `worst_seed` and their parts |
| `hold_cal` | `hold_trims_saturated`, `hold_tap_offset_plus_mv`, `hold_tap_offset_minus_mv`, `hold_trip_shift_error_mv`, `hold_residual_full_mv`, `hold_steering_error_mv` and their parts |

The table and its reader are described in `bench/mismatch/README.md`.

`slicer_trim` drives one interactive ngspice process through a pipe (`ngspice -p`) and decides every step of its searches itself. The deck that it gets holds the circuit only. Its sources `vip` and `vin` drive the slicer inputs, `vt0` to `vt5` carry the trim bits, the parameter `dvt` sets the offset, and `q` is the held decision. Each decision is one transient from a fresh operating point, read from `q` at its end. The instance must be `xdut`, and the deck's clock must be low from 245 ps to the end of its first period.

An operating point of this deck at a new trim code takes a gmin ramp of about 500 Newton steps, because direct Newton does not converge from a guess whose trim network sits at another code. The tool therefore solves one cycle at code 0 with a 100 mV input once, settled to 245 ps with the clock low and both latches holding a 1, and loads every decision's deck with a `.nodeset` of that state. The trim network in it (code buffers, sign steering, both R-2R ladders and the trim gates, `meas/lib/nodeset.cpp`) is moved to the decision's code by a model with ideal switches, and the operating point then converges in about 10 steps. The solved state at code 0 must lie within 50 mV of that model at every node of the trim network, or the tool stops, since a changed network would otherwise only cost time. The latches start every decision from the guess's state, which at code 0 moved no trip point by 0.01 mV against a start from the gmin ramp.

| Option | Default | Meaning |
|---|---|---|
| `--deck` | required | ngspice deck with the circuit |
| `--table` | required | Mismatch table |
| `--instance` | `xse` | Column of the table that gives `dvt` |
| `--vdd` | required | Supply in V, for the trim bits and the logic threshold of `q` |
| `--cm-cal`, `--cm-run` | required | Summer common mode in calibration and in run, in V |
| `--max-code` | 31 | Largest trim magnitude |
| `--resolution` | 0.25 | Width in mV below which a trip-point search stops |
| `--tran` | `2p 125p 0 2p` | Arguments of each decision's transient |
| `--log` | required | Everything that ngspice printed |
| `--seeds-out` | none | One row a seed: number, name, dvt, code and both trip points |

The trim range is the shift of the trip point from code 0 to each end code without mismatch, and the LSB is the span between the end codes over 62. `trip_per_dvt` is the shift of the trip point at code 0 for a `dvt` of +10 mV, divided by 10 mV, so it is +1 when the sign convention of the table holds. For each seed the trim is found as offset calibration finds it, by a binary search of the signed code at zero input towards 50% ones. A code whose decision is 1 at zero input has its trip point below zero, so the search moves up. The search ends on the lowest code whose decision is 0, so the trip point is left within about one step above zero. The trip point at that code is then bisected at the calibration common mode and, when the run common mode differs by more than 1 mV, at the run common mode as well. `residual_offset_mv` is the largest magnitude over the seeds and both common modes, and `worst_seed` is the number of its seed, whose name is printed on the line `worst seed: NAME`. A trim that ends on a rail is counted in `trim_saturated_seeds`, and a decision whose `q` ends between 10% and 90% of the supply is counted in `unsettled_decisions`.

A bisection that ends on an edge of its window tests that edge, and moves the window by twice its width when the trip point lies outside, at most four times. Any line from ngspice that reports an error or an abort stops the tool.

## Error slicer threshold

`err_threshold` measures the threshold DAC of the error slicer through the same pipe. Its deck holds the circuit only, with the two input sources, seven code sources (magnitude bits 0 to 5 and the sign as bit 6) and the held decision `q`. It takes the gate difference `gtp - gtn` of the instance from an operating point at each code from -63 to 63, bisects the trip point at codes 0, 63, -63, 32 and -32, and maps every code's gate difference through those trip points, linearly between the two nearest. A gate difference outside the measured ones is an error, because the end codes are always measured. The step is the slope of a least-squares line over all codes, and DNL and INL are taken against it, DNL at the upper code of each step. With `--settle-wave`, it reads a waveform table of the gate difference and times each code step of `--settle-steps` (`time:code,...`) until the trace last leaves half an LSB of the gate difference of that code's operating point. A step still outside at the next step, or at `--settle-end`, has not settled, and its time is the whole window. Every operating point after the first at code 0 starts from a `.nodeset` of that one, with the threshold network moved to its code by the ladder model of `meas/lib/nodeset.cpp`, so the deck must not skip direct Newton (`noopiter`). `operating_points_stepped` counts the operating points that still needed source or gmin stepping.

| Option | Default | Meaning |
|---|---|---|
| `--deck` | required | ngspice deck with the circuit |
| `--vdd` | required | Supply in V, for the code bits and the logic threshold of `q` |
| `--cm` | required | Input common mode in V |
| `--instance` | `xdut` | Instance path of the error slicer, whose nodes `gtp` and `gtn` are read |
| `--inputs` | `vip,vin` | Positive and negative input sources |
| `--code-prefix` | `vh` | Code sources are this prefix and the bit number |
| `--supply` | none | Source of the error slicer's own supply, for `static_current_ua` |
| `--resolution` | 0.1 | Width in mV below which a trip-point search stops |
| `--tran` | `1p 200p 0 2p` | Arguments of each decision's transient |
| `--log` | required | Everything that ngspice printed |
| `--settle-wave`, `--settle-column` | none, `gate_mv` | Waveform table and its column of gate difference in mV |
| `--settle-steps`, `--settle-end` | none, end of the table | Code steps and the end of the last window |
| `--table-out` | none | Gate difference and threshold of every code |
| `--step-out` | none | Step, code 0 and both full scales as `name = value` lines |

## Held-tap calibration

`hold_cal` calibrates several slicers on one summer at once, as `offset_cal` does it, with the IIR tap held or not. The deck holds the circuit only. Its sources `vhold`, `viw` (every IIR weight bit), `visgn` and `vdl` (the level of d) set the tap, `vt_NAME_0` to `vt_NAME_5` carry the trim bits of slicer instance `NAME`, whose held decision is `q_NAME`, and `sum_p` and `sum_n` are the summer outputs. The clock must rise at 5 ps in every period, and each decision must be held on `q_NAME` at the read time.

| Option | Default | Meaning |
|---|---|---|
| `--deck` | required | ngspice deck with the circuit |
| `--table`, `--seed` | required | Mismatch table and the seed whose slicer offsets the tool applies |
| `--slicers` | `xse,xso,xsx,xsy` | Slicer instances, which are also columns of the table; d follows the first |
| `--vdd` | required | Supply in V |
| `--hold` | 1 | 0 leaves the IIR tap unheld |
| `--steering` | 0 | Offset in mV of the IIR tap's steering pair (`xiir.nfstp`, `xiir.nfstn`) through the calibration. When it is not 0, the held operating points are solved again at 0 and at the opposite offset, as operating points alone, and `hold_steering_error_mv` is the largest change of the tap's held offset from that at 0 |
| `--period`, `--read` | 175 ps, 130 ps | Clock period of the deck and the time in each period at which `q` is read |
| `--resolution` | 0.5 | Width in mV below which a trip-point search stops |
| `--log` | required | Everything that ngspice printed |

There are three passes, at IIR weight 0, +63 and -63. Each tries every bit of a 6-bit search code from the top and keeps it while the slicer still decides a one at zero input, which leaves the largest trim whose trip point is below zero. Each of those decisions is one transient from its own operating point, because the trim ladders settle over nanoseconds. The first operating point of each weight and level of d is solved by source stepping, and every later one starts from a `.nodeset` of it with the slicers' trim networks moved to their new trims by the ladder model of `meas/lib/nodeset.cpp`, which converges in a few Newton steps. `hold_operating_points_stepped` counts those that still needed stepping. A search code of 0 or 63 counts in `hold_trims_saturated`. The summer output of each pass's operating point gives the tap's own offset at full weight (`hold_tap_offset_plus_mv`, `hold_tap_offset_minus_mv`) against weight 0. The trip points of all slicers are then bisected together in one running transient, one clock period a decision, with the extra input of each applied as the opposite offset (`delvtrand`) of its own input pair. They are measured at the weight-0 trims under all three weights, and at the trims that the logic interpolates for full weight of each sign. `hold_trip_shift_error_mv` is the largest difference between a trip point's shift from weight 0 to full weight at fixed trims and the tap's own offset, and `hold_residual_full_mv` the largest trip-point magnitude at the interpolated full-weight trims. A window is never moved, and a trip point outside its window of plus or minus 2 mV stops the tool, since decisions within a fraction of a millivolt of a trip point need not repeat. The table of every slicer's offset, trims and trip points goes to the standard output.
