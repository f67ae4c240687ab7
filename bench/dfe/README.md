# DFE loop bench

`dfe.sh` is the `dfe` bench of `signoff/rx_lane.toml`. It measures how long the DT tap's step takes to settle at the summer output after the even data slicer's clock edge, against the time to the odd slicer's next edge, less that slicer's set-up time. Both clocks come from the lane's own ring and clock buffer. The row `dfe_tap_margin` of the project's configuration holds the margin to 98% at every corner.

```
signoff sim signoff/rx_lane.toml dfe --corner ss_hot
```

`WIRE_MULT` sets the wire-load multiplier of the summer and DT feedback nets (1, 2 or 3 times 0.15 fF, 2 by default, as in the product).

## Clocks

Every deck holds `bias`, `vco`, `idac`, `cp` and `clkbuf`, wired as in `rx_lane`. The ring runs at the band and fine codes that the lane trained at the corner, which `clock_codes.txt` lists. The bench stops when the corner has no line there. `vbc` comes from the bias block, the charge pump is idle in the tracking gear, and `en_err` is held high, so `ck_err` switches on every ck0 edge.

The blocks that the decks leave out load the clocks as capacitors. Each value is the charge that the real blocks draw from their clock over a rise, divided by the supply, measured at tt on the schematic with `bench/blocks/clock_loads.sp`. The values are the same at every corner. The demux dummies that balance its own complement inverters are on `ck0` and `ck90`, so `ck0` carries more than `ck180`. You must measure the loads again after any change to the demux, the phase detector or the divider.

| Clock | Blocks left out | Capacitance (fF) |
|---|---|---|
| `ck0` | demux, bbpd, clkdiv | 8.15 |
| `ck180` | demux, bbpd | 6.31 |
| `ck90` | demux, bbpd, edge slicer | 1.52 |
| `ck270` | demux, bbpd, edge slicer | 1.45 |
| `ck_err` | err_slicer | 0.54 |
| `ck0`, `ck180` | a data slicer that a deck leaves out | 0.54 |

The bench times the fourth ck0 rise after `en`, about 0.8 ns into each deck. The third rise is not settled enough, because at tt the period that follows it is 0.25% shorter than the next one. The loop deck finds that edge in its own run. It pauses every 2 ps from 300 ps on until ck180 has risen after the third ck0 rise, moves its input step to start 10 ps after that rise, and runs on to 520 ps past the timed edge. The bench stops when the input's middle does not cross 19 to 21 ps after that ck180 rise, or when the ring has not settled (the next period differs by 0.2% or more, or the next ck0 to ck180 spacing by 0.5 ps or more). The set-up search then places its first round by the loop deck's edge.

## Loop and set-up

The loop deck holds two copies of the loop on the same clocks, each with `summer`, `dt_tap`, `iir_tap`, both data slicers and `dfe_sel`. In the first the DT tap is at its end code 63 with the sign that adds to the decision, and in the second at weight 0. The IIR tap is at weight 0 in both. The second copy's two slicers take the place of 0.54 fF each on ck0 and ck180, so that the clocks carry the lane's load. The summer input comes from the CTLE output stand-in of the model's tap deck, 0.53 V behind 680 ohm. It steps from -70 to +70 mV a side 10 ps after the odd edge, so the even edge decides the first 1 on the summer's input less the tap, near the inner edge of the lane's eye. `d` then rises through the merged set pulse and the `dfe_sel` pull-up, the slower of its two paths, and the tap steps. The two edge slicers and the error slicer load each summer with their input pairs held in reset, and `q` of each data slicer carries 2 fF of demux and phase-detector gates. The tap's step is the difference of the two copies' summer outputs, and its final value is their average from 330 to 500 ps after the timed edge.

The set-up deck holds four data slicers on `ck0`, each into its own `dfe_sel` and with its input behind the summer's 135 ohm load. Each input steps by 5 ps from -50 to +50 mVd at its own time before the timed edge. The first slicer's step comes 60 ps ahead, and its clock-to-rz delay is the settled reference. The set-up time is the latest start at which a slicer still decides the new value with its clock-to-rz delay within 10% of that reference.

A k-ary search finds the set-up time to the picosecond between 30 and -20 ps ahead of the edge. Each round is one transient of the same deck with three leads under test. The first round tests 4, 1 and -2 ps, around the set-up times found so far (-1 to 2 ps over the corners), and every later round cuts the remaining leads into four equal parts. A set-up time near those leads (from -1 to 3 ps at any corner so far) then takes two rounds, and any other in the range takes up to four. The first round is placed by the loop deck's edge, so its leads come out a fraction of a picosecond off the whole picosecond of its own edge. A pass at such a lead counts for the next whole picosecond, and a miss for the one below it. The later rounds are placed on the first round's edge. Like the bisection that it replaced, the search takes a pass at one lead to mean a pass at every longer lead. At tt it gives the same set-up time as that bisection (1 ps), with clock-to-rz delays within 0.1 ps of the bisection's at the same leads.

## Figures

| Figure | Meaning |
|---|---|
| `dfe_band`, `dfe_fine` | Ring codes of the corner |
| `dfe_half_rate_ps` | From the even ck0 edge (50%) to the next ck180 edge, the half-rate budget |
| `dfe_half_period_ps` | Half the ck0 period that starts at the even edge |
| `dfe_ck0_duty_pct` | Duty of that ck0 period |
| `dfe_ck_overlap_ps` | Time that ck0 stays high after ck180 rises |
| `dfe_t90_ps`, `dfe_t98_ps` | From the even edge to the last crossing of 90% and 98% of the tap's step |
| `dfe_clock_to_rz_ps`, `dfe_clock_to_d_ps` | From the same edge to `rz_p` and to `d` at 50% |
| `dfe_step_mv` | The tap's whole step, twice its reach |
| `dfe_first_input_mv` | Summer output at the deciding edge |
| `setup_ps` | Set-up time of the data slicer |
| `setup_transients` | Rounds, one transient each, that the search ran |
| `margin90_ps`, `margin98_ps` | `dfe_half_rate_ps` less the set-up time and `dfe_t90_ps` or `dfe_t98_ps` |
| `margin98_at_125_ps` | The same to 98%, on a fixed 125 ps budget |
| `dfe_edge_s` | Time of the timed ck0 edge in the loop deck |
| `dfe_input_after_odd_ps`, `dfe_end_after_edge_ps` | Middle of the input step after the odd edge before it, and the end of the loop deck's run after the timed edge |
| `dfe_cpu_loop_s`, `dfe_cpu_setup_s` | CPU seconds of the loop deck and the set-up search |
| `dfe_cpu_s` | CPU seconds of every ngspice run of the bench |

The bench stops with a non-zero exit when ngspice fails or reports an error, when a singular matrix or a failed gmin stepping is left without a completed gmin or source stepping, when a figure is missing, when `d` does not rise at the even edge, when ck180 follows ck0 by less than 100 ps or more than 150 ps, when the input step or the end of the loop deck's run is out of place, when the search finds no set-up time between -20 and 30 ps, or when a round passes at a shorter lead than it misses.

## Budget

The bench took 195, 169, 173 and 179 CPU s at tt, ss_hot, ss_cold and ff_cold on commit e9a4224 (`doc/runs/dfe_CORNER.txt`), against 205, 198, 194 and 213 s for the bench of commit c057409 (`doc/runs/dfe_CORNER_before.txt`), on 8 cores shared with other branches whose speed moves such figures by up to 40% from one hour to the next. An earlier run of the same loop deck at tt took 79 CPU s against 96 s for the old loop deck and 19 s for its clock deck. The loop deck now finds its own edges, so no clock deck starts the ring once more, and it stops 110 ps earlier. The set-up search is unchanged, two rounds at every corner, and takes about half of the bench. The 150 s aimed at is not met (`signoff/pending`, `bench_dfe_cpu`).

Every timing figure stayed within 0.1% of the bench before: the margin to 98% moved by +0.02 to +0.04 ps and the settling to 98% by -0.02 to -0.05 ps, because the input step now starts exactly 10 ps after the loop deck's own odd edge instead of the clock deck's, which lay 0.03 to 0.56 ps from it, and because the measures read the simulated points instead of a 1 ps grid (`doc/notes/block-benches-cpu.md`).
