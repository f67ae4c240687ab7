# Summer bench

The summer bench runs the summer with both taps at one corner and prints the figures of the tap rows. It is the sign-off bench `summer` in `signoff/rx_lane.toml`, so you run it with `signoff sim signoff/rx_lane.toml summer --corner tt`, after `make` has built the tools in `build/meas/`.

The deck instantiates `bias`, `rx_term`, `ctle`, `summer`, `dt_tap` and `iir_tap` as the lane does, with the real bias and front end, so the summer sees the CTLE's common mode and impedance. The taps are driven by d and db from inverters of the size of the `dfe_sel` outputs, with real edges. The summer is loaded by the input pairs of four slicers and the error slicer in reset, and every joining net carries 0.15 fF of wire load. A differential source of 50 ohm a side at the pads sweeps the summer input for the gain and rests at zero for the tap steps.

| Figure | Meaning |
|---|---|
| `summer_cm_zero_v` | Summer common mode with both taps at zero |
| `summer_cm_full_d0_v`, `summer_cm_full_d1_v` | The same with both taps at full scale, d low and high |
| `summer_cm_min_v`, `summer_cm_max_v`, `summer_cm_shift_mv` | Lowest and highest of those, and the largest move from zero weight |
| `summer_gain` | Small-signal slope from the CTLE output to the summer output, within 25 mV of zero |
| `dt_tap_mv`, `dt_settle_ps` | DT tap at full scale, half its step, and the time from d to 90% of the step |
| `iir_tN_wW_reach_mv`, `_tau_ui`, `_fit_err_pct` | IIR tap at tau code N (0, 15) and weight W (8, 31, 63), fitted from half a UI after d |
| `tau_min_ui` | Longest tau at code 0 over the three weights |
| `tau_max_ui` | Shortest tau at code 15 over the three weights |
| `iir_tap_mv` | Smaller full-weight reach of the two end codes |
| `iir_fit_err_pct` | Largest fit error of the six IIR cases |
| `summer_supply_zero_ma`, `summer_supply_full_ma` | Supply current of the summer and both taps, at zero and full scale |
| `summer_cpu_s` | CPU seconds of the ngspice run |

The script stops with a non-zero exit when ngspice fails, reports an error or an abort, leaves a singular matrix that gmin stepping does not resolve, or when a figure or a waveform file is missing.

## Budget

The IIR transients are about nine tenths of the bench's CPU time, and the three at tau code 15 three quarters. They stop 6 ns after `d`, 5 to 7 time constants, where they ran 8 ns until commit c057409. Against those records (`doc/runs/summer_CORNER_before.txt`) no figure moved by more than 0.25% (tau at code 15 at ss_cold, 9.765 to 9.748 UI), and the fit error moved by at most 0.22% of its value, down at all but one case, because the longer tail held a little more misfit. The tau-0 cases keep their 1.6 ns, since a slow part of their tail moved the fit by several percent at 1 ns. The bench took 88.1, 94.5, 91.5 and 90.4 CPU s at tt, ss_hot, ss_cold and ff_cold on commit df613bf (`doc/runs/summer_CORNER.txt`), against 104.8, 82.3, 109.0 and 101.8 s before, on 8 shared cores whose speed moves such figures by up to 40% from one hour to the next. Side by side at tt, at the same time on the same cores, the old bench took 104.5 CPU s of ngspice time and this one 89.4 s (`signoff sim`, not recorded). A 5 ps maximum step for the tau-15 cases took 60% off them, but lowered the fit error by 4% against a 1 ps run, so it was not taken (`doc/notes/block-benches-cpu.md`).
