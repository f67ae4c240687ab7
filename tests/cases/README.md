# Test cases

These small inputs are read by the tool tests in `meas/tests/tools_test.cpp`, by `tests/plot_check.sh` and by `tests/loads_check.sh`. Their answers follow from how they were built, so you can check them by hand.

## Eye

`eye_wave.txt` is a waveform table with the summer outputs (`v(sum_p)`, `v(sum_n)`, common mode 0.45 V) and the two data clocks (`v(ck0)`, `v(ck180)`, 0 to 0.7 V). `eye_sent.txt` holds the 64 sent bits, the first 64 of PRBS7 from seed 1.

| Property | Value |
|---|---|
| Bit k | From 0.2 ns + k · 125 ps, flat at +100 mV for a 1 and -100 mV for a 0 |
| Edges | Linear, 25 ps long, centred on the bit boundary |
| Bit 18 (a 1 inside a run of ones) | +70 mV |
| Bit 15 (a 0 inside a run of zeros) | -60 mV |
| Bit 50 (a 0 inside a run of zeros) | -10 mV |
| Clocks | `ck0` rises at the centres of even bits and `ck180` at those of odd bits, both 10 ps late, with 2 ps edges |

With the window from 0.77 to 7.65 ns (bits 4 to 59), the compared bits 8 to 47 give an eye of 130 mV (70 + 60) and 0.92 UI, centred at -0.04 UI, because the clocks sit 10 ps after the bit centres and the edges reach zero 62.5 ps from them. Bits 4 to 59 take in bit 50, so the eye is 80 mV. `plot_eye.txt` is the plot data of bits 8 to 23 at 8 steps a UI.

## Supply

`supply_delivering.txt` holds `i(vdd_ip)` at -2 mA for 1 ns, then -4 mA for 2 ns, so the mean delivered current is 10/3 mA and the energy at 0.7 V and 8 Gb/s is 0.2917 pJ a bit. `supply_wrong_sign.txt` holds the same current with the opposite sign, which the energy tool must reject.

## Demux words

`demux_wave.txt` holds `v(clk1g)`, rising every 1 ns from 1 to 12 ns, and the 16 demux outputs `v(dout0)` to `v(dout15)` at 0 or 0.7 V, which change 50 to 60 ps after each rising edge. `demux_sent.txt` holds the first 160 bits of PRBS7 from seed 1. The twelve words carry sent bits 5 to 100 in the order of `bit_check`, with the 41st of them (sent bit 45) flipped, and `dout8` to `dout10` are high in every word. `bit_check` must find 1 error in 96 bits at offset 5 with an edge ones fraction of 0.375. From 4.6 ns on it reads 8 words, sent bits 37 to 100, with the same error.

## Codes

`codes_good.txt` sets every lane code once, with signed codes of both signs and values at both ends of their ranges. Each other `codes_NAME.txt` is the same file with one fault, and `lane_codes` must reject it and write nothing.

| File | Fault |
|---|---|
| `codes_missing_key.txt` | No `iir_tau` line |
| `codes_repeated_key.txt` | A second `band` line |
| `codes_unknown_key.txt` | A `ctle_boost` line |
| `codes_not_integer.txt` | `fine 7x` |
| `codes_decimal.txt` | `band 16.0` |
| `codes_extra_value.txt` | `band 16 17` |
| `codes_no_value.txt` | `dt_weight` without a value |
| `codes_out_of_range.txt` | `dt_weight 64` |
| `codes_negative_unsigned.txt` | `iir_weight -1` |
| `codes_signed_out_of_range.txt` | `trim_odd -32` |
| `codes_flag_out_of_range.txt` | `dt_sign 2` |
| `codes_empty.txt` | No lines at all |

## Clock loads

`loads_good.txt` is a clock load table in the form of `bench/clock/loads.txt`, with lines for tt, ss_hot, ss_cold and ff_cold. `tests/loads_check.sh` reads it through `clock_loads` in `bench/clock/loads.sh` and expects the tt line back. Each other `loads_NAME.txt` is the same table with one fault at tt. Both the reader and `bench/clock/clock.sh` must reject it with the message below, and the bench must stop before it writes anything into its run folder. A missing table is tested with the name `loads_absent.txt`, which does not exist.

| File | Fault | Message contains |
|---|---|---|
| `loads_no_corner.txt` | No tt line | `no single line for corner tt` |
| `loads_commented_corner.txt` | The tt line commented out | `no single line for corner tt` |
| `loads_repeated_corner.txt` | A second tt line | `no single line for corner tt` |
| `loads_short_line.txt` | 5 values | `has 5 values for tt, not 6` |
| `loads_extra_value.txt` | 7 values | `has 7 values for tt, not 6` |
| `loads_not_number.txt` | `1.18x57` | `which is not a plain number` |
| `loads_negative.txt` | `-0.7754` | `which is not a plain number` |
| `loads_exponent.txt` | `2.0207e-15` | `which is not a plain number` |

## Channel plot

`plot_s21_short.txt` and `plot_s21_long.txt` hold S21 from 10 MHz to 12 GHz in 1 GHz steps, with a loss of 3 dB and 9 dB times the square root of the frequency in GHz (6 and 18 dB at 4 GHz) and 200 and 600 ps of delay.

## Lane bench readers

`tests/lane_check.sh` (`make lane-check`) sources `bench/lane/readers.sh` and runs `bench/model/clock_loads.sh` on the files in `lane/`, and expects each bad input to stop with a message that names the fault.

| File | Content | Expected |
|---|---|---|
| `lane/probe_good.txt` | `phase_settle` figures of a probe, phase -0.1583202334 UI | The phase is printed |
| `lane/probe_no_phase.txt` | No `phase_settled_ui` line | Fails, 0 lines of `phase_settled_ui` |
| `lane/probe_garbled.txt` | `phase_settled_ui = -0.15.8` | Fails, not a number |
| `lane/probe_repeated.txt` | Two `phase_settled_ui` lines | Fails, 2 lines |
| `lane/probe_out_of_range.txt` | `phase_settled_ui = 0.73` | Fails, outside -0.5 to 0.5 UI |
| `lane/loads_good.txt` | The tt and ss_hot lines of `bench/clock/loads.txt` | At ss_hot the demux and divider loads are scaled by the ss_hot line over the tt line |
| `lane/loads_no_typical.txt` | The ss_hot line alone | Fails, no line for tt |
| `lane/loads_not_number.txt` | `2.0l51` for `ck180` | Fails, not a plain number |
| `lane/loads_short.txt` | No `ck_err` value | Fails, not a plain number |

The decision files are written by the script itself: the lane decides bits 29 to 164 and the model bits 32 to 167, so they share 133 bits. One model bit flipped gives 1 disagreement, a model window from bit 60 shares only 105 bits and fails, and a garbled decision, a missing line and a missing file fail too.

## Front-end decks

`tests/front_end_check.sh` (`make front-end-check`) sources `bench/front_end.sh`, which the slicer, err_slicer and hold benches share, and runs its readers on the files in `front_end/`. A missing netlist and a missing log are tested with the names `absent.sp` and `absent.log`, which do not exist.

| File | Content | Expected |
|---|---|---|
| `front_end/netlist.sp` | Cell `pair` with a continuation line and a parameter, and cell `lone` | The instance lines take the nets in port order, and an unmapped port or an unknown cell fails |
| `front_end/cm_good.log` | `cm_cal_mv` and `cm_run_mv` as `print` writes them | 498.678 and 501.008 mV |
| `front_end/cm_garbled.log` | `cm_run_mv = 5.0100x0e+02` | Fails, garbled line |
| `front_end/cm_no_run.log` | No `cm_run_mv` line | Fails, not measured |
| `front_end/cm_repeated.log` | A second `cm_cal_mv` line | Fails, printed twice |
| `front_end/cm_error.log` | An ngspice error line | Fails, ngspice reported a failure |
| `front_end/cm_out_of_range.log` | `cm_run_mv` of 5.0 mV | Fails, outside 100 to 1000 mV |

## Deck cells

`tests/deck_cells_check.sh` (part of `make log-check`) runs `deck_cells` from `bench/model/deck_cells.sh` on the netlists `characterize/cells_*.sp`. In `cells_good.sp` the cell `buf` holds two of `inv`, and `amp` is named by no deck. `cells_deck.sp` instantiates `BUF` in capitals and names `amp` only in comments, so it must reach `inv` and `buf` and not `amp`. `cells_deck_none.sp` instantiates nothing and must reach no cell.

| File | Content | Expected |
|---|---|---|
| `cells_amp_changed.sp` | `amp` with another fin count | The same text as `cells_good.sp` |
| `cells_inv_changed.sp` | `inv` with another fin count | Another text |
| `cells_nested.sp` | A subcircuit opened inside another | Fails, `opens inside outer` |
| `cells_unclosed.sp` | A subcircuit with no `.ends` | Fails, `has no .ends` |
| `cells_none.sp` | No subcircuit | Fails, `holds no subcircuit` |

A missing netlist, a missing deck file and no deck file at all fail too.

## Clock deck windows

`tests/log_check.sh` runs `clock_window_failure` from `bench/model/log_check.sh` on the logs `characterize/clock_windows_*.log`, each with two states of the clock deck. A state must print its frequency and the time that its window leaves before the next state begins.

| File | Content | Expected |
|---|---|---|
| `clock_windows_good.log` | Both states, with 141.2 and 152.0 ps to spare | Accepted |
| `clock_windows_overrun.log` | State 1 with -21.5 ps to spare | Fails, `state 1 ran 21.5 ps into the next state` |
| `clock_windows_missing.log` | No state 1 | Fails, `state 1 printed no frequency` |
| `clock_windows_garbled.log` | State 1 at `nan` GHz | Fails, `state 1 printed a garbled frequency` |

A missing log fails too.

## Other tests

`mismatch_*.txt`, `tap_*.txt` and `vco_table.txt` are read by the mismatch, tap-fit and VCO tests of `meas/tests/`, which state what each must give. The folder `model/` holds the codes, offsets and figures that the model's tests in `model/tests/` read, good and garbled.
