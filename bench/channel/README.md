# Host channels

The lane is tested through two board traces between the far-end source and the receiver pads. Each is an RLGC ladder of 5 ps sections, one ladder on each side of the pair, with 50 ohm per side (100 ohm differential) and no coupling between the sides. The short trace (`trace6`) has 40 sections and loses 6 dB at 4 GHz. The long trace (`trace18`) has 120 of the same sections and loses 18 dB.

Each section contains a DC resistance, an external inductance, six parallel R-L branches in series and, in shunt, a capacitance with four series R-C branches. The R-L branches make the series resistance rise as the square root of frequency (skin effect) and the R-C branches make the shunt conductance rise with frequency (dielectric loss). Only plain R, L and C are used, so `.ac` and transient runs see the same circuit.

A ladder of lumped sections stands for a distributed line only well below its cut-off, 1/(π · 5 ps) or about 64 GHz. Against a distributed line with the same series Z and shunt Y per section, `trace18` loses 0.04 dB more at 4 GHz, 0.24 dB at 8 GHz and 0.65 dB at 12 GHz, and its phase lags by 0.5, 3.8 and 12 degrees. At 20 GHz it is 2.4 dB and 53 degrees off. `trace6` is 0.26 dB and 3.9 degrees off at 12 GHz. The lane needs the channel up to about 12 GHz, so the traces are valid as lines up to 12 GHz within 1 dB and 15 degrees, which `check.sh` holds them to. Above that the figures belong to the ladder, not to a line.

The section values come from `sections.py`. It fits the R-L branches to the square root of frequency from 0.3 to 25 GHz (within 0.7%), splits the loss at 4 GHz into 70% conductor and 30% dielectric, sets the external L and C for 50 ohm and 5 ps at 4 GHz, and scales the loss until 40 sections give 6.0 dB. The 120-section trace then gives 18.0 dB without further tuning. You must rerun it and copy its output into both trace files if you change the section.

The traces are bench parts, so their values stay nominal at every corner and `rscale` and `cscale` do not reach them. They are the project's own models, and no compliance with any standard is claimed.

## Subcircuits

| File | Subcircuit | Ports | Contents |
|---|---|---|---|
| `trace6.sp` | `trace6` | `a_p a_n b_p b_n` | 40 sections a side, 200 ps |
| `trace18.sp` | `trace18` | `a_p a_n b_p b_n` | 120 sections a side, 600 ps |
| `link.sp` | `link6` | `src_p src_n pad_p pad_n` | 200 fF a side at `src`, `trace6`, 100 nF series a side, 200 fF a side at `pad` |
| `link.sp` | `link18` | `src_p src_n pad_p pad_n` | The same with `trace18` |

The links contain neither the source resistance nor the receiver termination. The bench must drive `src_p/src_n` through 50 ohm per side, and `rx_term` terminates `pad_p/pad_n` with 50 ohm per side to its common mode. `link.sp` includes both trace files by paths relative to itself, so include `link.sp` alone. Under `bench/ngrun`, which copies the deck into its run folder and exports `ROOT`, write `.include $ROOT/bench/channel/link.sp`.

## Loss

Differential insertion loss of the traces between 100 ohm source and load, pads excluded, from `s21.sp`. The record `doc/runs/channel_check.txt` of `make channel-record` holds the losses at 4 GHz from `s21.sp` and, in its log, the ladder losses that `ladder_check` computes at every frequency below.

| Frequency (GHz) | `trace6` (dB) | `trace18` (dB) |
|---|---|---|
| 0.1 | 0.66 | 1.86 |
| 1 | 2.40 | 7.27 |
| 2 | 3.81 | 11.46 |
| 4 | 6.00 | 18.00 |
| 8 | 9.56 | 28.64 |
| 12 | 12.60 | 37.66 |

![Differential insertion loss of both traces](../../doc/channel_loss.png)

The group delay at 4 GHz is 185 ps for `trace6` and 556 ps for `trace18`. With the 200 fF pads at both ends included, the links lose 6.19 dB and 18.20 dB at 4 GHz.

The traces are electrically short for their loss. Their effective loss tangent (about 0.08 from 2 to 20 GHz) and their resistance per unit of delay are therefore higher than those of a real board. The characteristic impedance is 50.4 ohm at 4 GHz and 54 ohm at 1 GHz, and it rises to about 75 ohm at 100 MHz because of the internal inductance of the skin-effect branches. Reflections from this are small because the traces are short at those frequencies.

## Checking the channels

Run the whole check from the repository top with `make channel-check`, or directly:

```
bash bench/channel/check.sh [RUNDIR]
```

It runs `s21.sp` and `pulse.sp` with ngspice in `build/channel` (or `RUNDIR`) with one thread and reads both logs for errors, because an aborted run can exit with 0. It then holds the losses at 4 GHz to 6.0 ± 0.3 dB and 18.0 ± 0.5 dB, runs `channel_check` on both traces and holds each ladder to its distributed line with `ladder_check`. The tools come from `build/meas`, or from the folder in `MEAS_DIR`, and are built first if they are missing (`CHANNEL_CHECK` can name another `channel_check`). The last line is `channel: pass` or `channel: FAIL`, and the script exits non-zero if any step fails. The run takes about one CPU minute.

`s21.sp` sweeps from 10 MHz to 40 GHz in 10 MHz steps, prints `loss6_db` and `loss18_db`, and writes S21 (frequency, real, imaginary) to `s21_trace6.txt` and `s21_trace18.txt`. `pulse.sp` drives both traces with a one-UI pulse (125 ps at 50%, 25 ps 20-80 edges, 0.8 V incident differential). A copy of the source drives a matched load with no trace, so the recorded input is the incident wave and S21 applies to it directly. It writes time, incident wave and output to `pulse_trace6.txt` and `pulse_trace18.txt`.

`channel_check` (`meas/tools/channel_check.cpp`) forms the pulse response from S21 and compares it with the transient:

```
channel_check --s21 FILE --pulse FILE [--max-error-pct 5] [--ui 125e-12] [--step 0.25e-12]
```

The incident wave is resampled on a grid whose period is the inverse of the S21 step (100 ns), transformed, multiplied by S21 and transformed back. S21 is extrapolated linearly to DC, kept real at DC and Nyquist, and taken as zero above its last point. The error is the rms difference between the two responses from 2 UI before to 10 UI after the transient peak, as a percentage of that peak.

| Output | Meaning |
|---|---|
| `pulse_peak_ac` | Peak of the response from S21 (V) |
| `pulse_peak_tran` | Peak of the transient response (V) |
| `pulse_peak_time_ns` | Time of the transient peak |
| `pulse_rms_error_pct` | rms difference over the window, % of the transient peak |

The figures go to stdout and the progress to stderr. `check.sh` puts the trace name in front of each figure (`trace18_pulse_rms_error_pct`). The tool exits with 1 when the error is above `--max-error-pct` or when an input is missing, garbled or unusable.

Results of the bench model in ngspice, 0.8 V incident pulse, from the record `doc/runs/channel_check.txt` of `make channel-record`:

| Trace | `pulse_peak_ac` (V) | `pulse_peak_tran` (V) | Peak time (ns) | `pulse_rms_error_pct` |
|---|---|---|---|---|
| `trace6` | 0.5570 | 0.5569 | 0.399 | 0.006 |
| `trace18` | 0.2451 | 0.2451 | 0.796 | 0.005 |

The tests in `meas/tests/channel_pulse_test.cpp` check an RC low-pass against its closed-form pulse response, the DC gain on a long pulse, that a negated or conjugated S21, a negated transient and a factor of 2 in either record are caught, and that missing or garbled files fail.

## Ladder against the line

`ladder_check` (`meas/tools/ladder_check.cpp`) reads the section subcircuit from a trace file and compares the cascade of its sections with a distributed line of the same length:

```
ladder_check --deck FILE --section NAME --sections N --up-to HZ --max-db DB --max-deg DEG [--impedance 50]
```

It solves the section by nodal analysis at each frequency, takes its series Z and shunt Y from the ABCD matrix, and forms S21 between `--impedance` ohm ends for the ladder (the section matrix to the power N) and for the line (propagation constant N·√(ZY), characteristic impedance √(Z/Y)). The section may hold only R, L and C. It prints the ladder's loss and its difference from the line every 4 GHz on stderr, and exits with 1 if the difference leaves `--max-db` or `--max-deg` below `--up-to`. The ladder losses it prints agree with the table above to 0.01 dB.

| Output | Meaning |
|---|---|
| `ladder_error_db` | Ladder S21 over line S21 at `--up-to`, in dB |
| `ladder_error_deg` | Phase of the same ratio, negative when the ladder lags |
| `ladder_holds_ghz` | Highest frequency, in 0.1 GHz steps from DC, up to which both stay inside the bounds |

Results with bounds of 1 dB and 15 degrees, from the same record:

| Trace | `ladder_error_db` at 12 GHz | `ladder_error_deg` at 12 GHz | `ladder_holds_ghz` |
|---|---|---|---|
| `trace6` | -0.26 | -3.9 | 19.0 |
| `trace18` | -0.65 | -12.0 | 12.9 |

`meas/tests/ladder_test.cpp` checks a series R and shunt C section against its closed-form matrix in both orientations, a matched lossless line and one L-section against their closed forms, and that missing or garbled sections fail.

## Plot

`doc/channel_loss.png` is made from the S21 files of a run:

```
tools/plot_channel.py --short build/channel/s21_trace6.txt \
    --long build/channel/s21_trace18.txt --output doc/channel_loss.png
```
