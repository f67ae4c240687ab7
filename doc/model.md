# Link model

The model in `model/` is a bit-by-bit C++17 simulator of the lane. It sends PRBS bits through the front end, adds the DT and IIR tap feedback at the summer output, takes the slicer decisions at the instants of its own VCO, and closes the analog proportional clock path through the phase detector and charge pump. Every response and table it uses comes from transistor decks of the same corner (`bench/model/characterize.sh`). The training logic is not connected yet, so today the model runs open loop with the codes of a lane codes file.

## How it steps

Time is a whole number of femtoseconds, and every response lives on a 1 ps grid. The summer output is one node on which responses are superposed: each sent bit adds the front-end pulse response, and each change of d adds the DT and IIR tap responses from the clock edge that decided it. A response is split into its final value, held from its start, and the decaying rest, kept in a ring of grid samples, so a sample costs a lookup and a bit costs one pass over its responses.

Each VCO period is stepped in signal order:

1. The four slicer clocks are placed at 0, 1/4, 1/2 and 3/4 of the period, each with its jitter.
2. The even data slicer samples the summer, and its decision updates d for both taps from that clock edge plus the clock-to-d delay. In the cycles that the divider enables, the error slicer samples at `ck0` plus the `ck_err` skew.
3. The edge slicer at `ck90`, the odd data slicer at `ck180` (which updates d again) and the edge slicer at `ck270` follow.
4. The phase detector votes on both edges of the period, only where d[n-1] = d[n] != d[n+1]. An up vote means the clock samples late.
5. The charge pump turns the votes into a frequency step of the VCO for the next period, in the gear in use. A vote lasts one VCO period, so a step of f Hz moves the phase by 2f/f_vco UI.
6. The divider and demux advance, and the logic's clocks are stepped (see below).

Each block is one class with one stepping call: `FrontEnd`, `DtTap`, `IirTap`, `Summer`, `Slicer`, `ErrorSlicer`, `Bbpd`, `ChargePump`, `Vco`, `Divider`, `Demux` and `JitterSource` in `model/lib/blocks.hpp`. Step and pulse responses are converted by `pulse_from_step` and `step_from_pulse` only. Every random source has its own fixed seed, derived from `--seed` (default 1). Tap weights are checked against their range whenever they are set.

## Parameters

`bench/model/characterize.sh` runs five decks from `bench/model/` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, at most two ngspice runs at a time, and writes the model's parameter folder (`$SIGNOFF_DIR/model_params`). It fails on an aborted run, an ngspice error or a missing figure.

| Parameter | Deck | How it is taken |
|---|---|---|
| Front-end pulse, 18 dB and 6 dB channels | `frontend.sp` | `rx_term`, `ctle` and `summer` on transistors, with both taps at zero weight and `bias`, driven through `bench/channel/link.sp` by 80 bits of PRBS31 (seed 1234567) at 800 mVppd. The model fits a pulse response of 32 cursors at every 1 ps phase by least squares |
| DT tap response | `taps.sp` | `summer`, `dt_tap` and `iir_tap` on transistors, d stepped by the dfe_sel output devices, DT weight 0 and 63 |
| IIR tap response | `taps.sp` | IIR weight 63 at every tau code, for six nominal time constants scaled by the corner's RC |
| Clock to d delay | `decision.sp` | Both data slicers and `dfe_sel`, rising and falling d from each slicer at 100 mVppd |
| Band and fine table | `clock.sp` | `vco`, `idac`, `cp`, `clkbuf` and `bias` in one transient: band 16 at fine 0, 64, 128, 192 and 255, bands 0, 8, 24 and 31 at fine 128. Between measured bands the period is interpolated linearly in the band code, and every band takes band 16's shape along the fine code |
| Charge-pump step in each gear | `clock.sp` | Band 16, fine 128, with up0 and dn0 held in each gear. The model uses these steps at every band |
| `ck_err` skew | `clock.sp` | `ck_err` against `ck0` at the same edge |
| Slicer trip points | none yet | Zero until the mismatch bench writes them (see below) |

The summer drives four slicers and the error slicer, which the decks load with 7.5 fF a side. Held StrongARMs cost five times the CPU time for a DT response within 0.5% at tt. The clock deck keeps the lane's 3 ps maximum step, because the simulated ring frequency moves with the step size (0.14% between 1 ps and 2 ps at tt) and the model must run at the lane's frequency.

A front-end response taken from a small step overstates the eye, because the CTLE and summer slow down on full PRBS transitions. Superposed steps gave 177 mVppd with both taps at zero, against 137 mVppd from the lane. The fitted pulse holds the average large-signal response. The pulse is fitted to PRBS31, so the PRBS7 run that it is compared with is not part of the fit. Its residual (4.4 mV rms on the 18 dB channel at tt) is the pattern-dependent part that no linear model holds.

The IIR response is kept as a waveform, so the model evaluates it at data and edge instants alike. `link_model` prints, for every tau code, the number of cursors after which less than 1% of the pulse's sum remains, and fails when that point falls in the last fifth of the record. At tt that is 5 cursors at tau code 0 and 30 at code 15, and at ss_cold 3 and 43.

At tt the characterisation took between 183 and 311 CPU seconds in six runs on a machine shared by eight jobs, because the CPU time of the same decks rose with the machine's load. In the recorded run it took 67 and 30 seconds for the front end on the two channels, 97 for the taps, 79 for the clock path and 9 for the decision delay, 282 in all. At ss_cold, where the IIR records are 44% longer, one run took 285 CPU seconds.

### Slicer trip points

You give the trip points at zero trim in `MODEL_OFFSETS` (for `bench/model/model.sh`) or with `--offsets`, one `key value` line each in mV: `even_mv`, `odd_mv`, `edge90_mv`, `edge270_mv`, `error_mv`, `trim_step_mv` and `threshold_step_mv`. The mismatch bench is not built yet, so every run so far had zero offsets, 2 mV trim steps and 2 mV threshold steps, and prints `slicer_offsets_measured = 0`. A trim of +k raises a slicer's trip point by k trim steps.

## Running it

```
make model model-test
bash bench/model/recorded.sh
```

`make model` builds `build/model/link_model`, and `make model-test` runs the Catch2 tests, whose last line is `model: N passed, M failed`. `bench/model/recorded.sh` characterises tt from the schematic, runs the model four times and writes `doc/runs/model_open_loop.txt`. To run the sign-off bench at one corner, use `signoff sim signoff/rx_lane.toml model --corner tt`. It runs `bench/model/model.sh`, which characterises the corner and then runs the model open loop with `bench/lane/codes_CORNER.txt`. Only tt has a codes file, so at every other corner the bench characterises and then fails. The rows of the bench (lock time, frequency hold, jitter tolerance and BER margin) need the closed loop and are reported as not measured.

You can also run the model on a parameter folder of your own:

```
build/model/link_model --params build/recorded/model/model_params --codes bench/lane/codes_tt.txt
```

`link_model` takes these options:

| Option | Default | Meaning |
|---|---|---|
| `--params` | required | Parameter folder from `characterize.sh` |
| `--codes` | required | Codes in the lane's format (`bench/lane/codes_tt.txt`) |
| `--offsets` | none | Slicer trip points, as above |
| `--channel` | 18 | Channel loss in dB, 18 or 6 |
| `--preamble`, `--compared`, `--tail` | 128, 136, 16 | Bit plan, as the lane bench |
| `--eye-bits` | 136 | Compared bits kept as a waveform for the eye width |
| `--noise-mv` | 0 | Input-referred noise of every slicer, rms |
| `--rj-ui`, `--sj-uipp`, `--sj-mhz` | 0 | Random jitter (rms) and sinusoidal jitter of every slicer clock |
| `--seed` | 1 | Seed of every random source |
| `--reference-eye-mv` | none | Eye height to compare with, for `eye_model_error_pct` |

The run follows the lane bench: the source starts at 0.5 ns, the charge pump is in the acquisition gear for the 128-bit preamble and in the tracking gear after it, and the VCO starts at 0.32 ns. Eye height and width use the measurement tools' definition (`meas/lib/eye.cpp`) over the data instants of the lane's eye window, so `eye_height_mv` is the inner differential opening at the summer output at the data sampling instants over the compared bits. `eye_height_all_bits_mv` is the opening at the nominal instants over every compared bit of a long run. Errors are counted on the data decisions in the same window, aligned to the sent bits.

## Agreement with the transistor lane

Both lane runs are schematic, at tt, through the 18 dB channel with 136 compared bits. The model runs are from `doc/runs/model_open_loop.txt`, with no noise and no jitter, because ngspice's devices are silent in transient.

| Codes | Lane eye height | Model eye height | Agreement | Lane eye width | Model eye width | Errors, lane and model |
|---|---|---|---|---|---|---|
| `codes_tt.txt` | 169.1 mVppd | 166.4 mVppd | 1.6% | 0.86 UI | 0.83 UI | 0 and 0 of 136 |
| both taps at zero | 136.7 mVppd | 157.5 mVppd | 15.1% | 0.83 UI | 0.86 UI | 0 and 0 of 136 |

Both meet the 20% of the specification's `model_agreement` row. The model's VCO runs 625 ppm slow at band 16, fine 74, and its phase detector voted 21 up and 13 down over the compared bits, where the lane voted 10 up and 25 down, so the lane's ring ran faster than the model's table at these codes. The larger error with both taps at zero is the pattern-dependent part of the front end, which is larger when no tap cancels the first post-cursor. The lane bench does not yet run the model, so `lane.eye_model_error_pct` is still not printed.

On the 6 dB channel, where no lane run exists yet, the model gives 318.8 mVppd and 0.92 UI with both taps at zero, and 224.8 mVppd and 0.91 UI with the codes of `codes_tt.txt`, which were set for the 18 dB channel and over-cancel its small first post-cursor (model, tt, same recorded runs).

## Speed

A run of 100 144 bits took 11.8 CPU seconds, or about 8 500 bits a CPU second, against 4.7 CPU seconds a bit for the transistor lane, so the model is about 40 000 times faster. The characterisation is not included. `doc/runs/model_open_loop.txt` names the run, the commit and the command.

The same long run with 1 mV rms of slicer noise and 0.01 UI rms of random jitter on every slicer clock had no error in 99 999 compared bits, with 152.3 mVppd of opening at the sampling instants over all of them (160.2 mVppd without noise and jitter). This is a model estimate and proves no low error rate.

## Interface to the logic

`model/lib/logic_port.hpp` holds `RxCtrlPorts`, one member for every port of `rx_ctrl` with the same name. `Link::connect_logic` takes a function that copies these inputs into the Verilated top, evaluates it and copies its outputs back. No C++ stand-in for the logic exists, so open-loop runs leave it unconnected and use the codes file.

When the logic is connected, the loop drives it as follows:

| Clock | Source in the model | Order |
|---|---|---|
| `clk_ref_i` | 250 MHz from the model's own reference, from time zero | Each edge is stepped at its time, ahead of any VCO period that starts later. `rst_ref_ni` is held low over the first two reference cycles |
| `clk_1g_i` | `ck0` divided by 4, high for two `ck0` periods | At the rising edge, `dmx_i` holds the last complete demux word (dout0 to dout15 as in `doc/interfaces.md`) and `err_i` the last error-slicer decision |
| `clk_rec_i` | `ck0` divided by 8, rising with `clk_1g_i` | Rises and falls at `ck0` periods together with `clk_1g_i`, and both are set before one evaluation |

After every evaluation the codes are decoded from the ports (sign and magnitude as in the port table) and applied at once: tap weights and tau, slicer trims, error threshold, band and fine code, and the charge-pump gear from `gear_o`. While `en_o` is low, the VCO stops and only the reference clock runs.

## What is not built

- The closed loop: lock time, frequency-offset hold and jitter tolerance need the Verilated `rx_ctrl`, so the rows `lock_time_long`, `lock_time_short`, `ppm_hold` and the stretch rows stay pending.
- Calibration (`cal_o`) and the IIR hold (`iir_hold_o`). A run that sees either asserted stops with an error.
- The start-up of the pad common mode. The model starts with the coupling network settled, so `chg_o` has no effect.
- Slicer trip points from the mismatch table, and the estimated margin at 1e-12 BER.
- Corners other than tt, which wait for their codes files.
- The 6 dB channel is characterised, but no transistor lane run on it exists to compare with.
