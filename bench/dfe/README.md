# DFE loop bench

`dfe.sh` is the `dfe` bench of `signoff/rx_lane.toml`. It measures how long the DT tap's step takes to settle at the summer output after a data slicer's clock edge, against the 125 ps that the opposite slicer allows, less that slicer's set-up time. The row `dfe_tap_margin` of the project's configuration holds the margin to 98% at every corner.

```
signoff sim signoff/rx_lane.toml dfe --corner ss_hot
```

`WIRE_MULT` sets the wire-load multiplier of the summer and DT feedback nets (1, 2 or 3 times 0.15 fF, 2 by default, as in the product).

## Circuit

The loop deck holds `bias`, `summer`, `dt_tap`, `iir_tap`, both data slicers and `dfe_sel`, wired as in `rx_lane`. The summer input comes from the CTLE output stand-in of the model's tap deck, 0.53 V behind 680 ohm. The two edge slicers and the error slicer load the summer with their input pairs held in reset, and `q` of each data slicer carries 2 fF of demux and phase-detector gates. The clocks at 0 and 180 degrees come from 20 ps pulse edges through two inverters, the second of the size of the clkbuf output stage, with 4 fF of other gates on each. The joining nets carry the same wire loads as in `rx_lane`.

The DT tap is at its end code 63 with the sign that adds to the decision, and the IIR tap is at weight 0. The input steps from -70 to +70 mV a side, 20 ps after an odd clock edge, so the next even edge decides the first 1 on the summer's input less the tap, 22.4 to 33.7 mVd over the corners (`dfe_first_input_mv` in `doc/runs/dfe_CORNER.txt`, schematic), near the inner edge of the lane's eye. `d` then rises through the merged set pulse and the `dfe_sel` pull-up, the slower of its two paths, and the tap steps. The same deck at DT weight 0 gives the summer's response to the input alone, and the difference of the two runs is the tap's step.

The set-up deck holds one data slicer into `dfe_sel`, with its input behind the summer's 135 ohm load. A 5 ps step from -50 to +50 mVd starts at a swept time before the clock edge, 2 ps apart from 30 ps and then the picosecond between. The set-up time is the latest start at which the slicer still decides the new value, with its clock-to-rz delay within 10% of the delay for an input settled 60 ps ahead.

## Figures

| Figure | Meaning |
|---|---|
| `dfe_t90_ps`, `dfe_t98_ps` | From the even clock edge (50%) to the last crossing of 90% and 98% of the tap's step |
| `dfe_clock_to_rz_ps`, `dfe_clock_to_d_ps` | From the same edge to `rz_p` and to `d` at 50% |
| `dfe_step_mv` | The tap's whole step, twice its reach |
| `dfe_first_input_mv` | Summer output at the deciding edge |
| `setup_ps` | Set-up time of the data slicer |
| `margin90_ps`, `margin98_ps` | 125 ps less the set-up time and `dfe_t90_ps` or `dfe_t98_ps` |
| `dfe_cpu_s` | CPU seconds of both ngspice runs |

The bench stops with a non-zero exit when ngspice fails or reports an error, when a singular matrix is left without a completed gmin stepping, when a figure is missing, when `d` does not rise at the even edge, when the edges are not 125 ps apart, or when the sweep finds no set-up time between -20 and 30 ps.
