# Lane bench

`lane.sh` is the `lane` bench of `signoff/rx_lane.toml`. It trains the codes of its corner on the link model, probes the start phase with a short deck, runs the whole transistor lane on PRBS7 through the 18 dB channel on those codes, and compares its bits, eye and clocks with the model's on the same bits. The figures and rows are in the top-level README (Lane at every corner), and the model and its characterisation in `doc/model.md`.

```
signoff sim signoff/rx_lane.toml lane --corner tt
```

## Budget

The bench is planned at 1 500 CPU s a corner. Its parts, in the order in which they run:

| Part | What sets its cost | CPU s a corner in the CI run of commit 8e24a2d |
|---|---|---|
| Characterisation decks (clock, taps, 18 dB front end, decision, trip points) | Run by whichever of the lane and model benches starts a deck first, and shared with the other (`doc/model.md`) | 334 to 396, with the model bench's 6 dB front end |
| Closed loop, band decks and measurements | One to three passes of the logic, each after the first with a band deck of 9.6 ns | about 50 to 100 |
| Start-phase probe | 2.86 ns of the lane without the demux and divider, 1 030 time points | 80 to 90 |
| Lane deck | 168 bits of the whole lane (2 658 transistors), about 7 700 time points at the 3 ps maximum step | 936 to 1 088 |

The records `doc/runs/lane_CORNER.txt` of commit d97c8f1 took the CPU seconds below, on 8 cores at a load average of about 7. The characterisation decks had been run by model benches of the same decks, so each record holds only the trip-point deck where it ran that itself. The records of commit 7454ea7, with the same figures, took 1 081, 1 084, 1 214 and 1 381 CPU s at a lower load, so these differences are the machine's.

| Record `cpu_s` (CPU s) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Whole bench | 1 332.6 | 1 358.3 | 1 464.5 | 1 465.8 |
| Lane deck (`lane_cpu_s`) | 1 132.8 | 1 032.3 | 1 094.5 | 1 255.7 |
| Probe (`lane_probe_cpu_s`) | 97.4 | 88.3 | 86.6 | 108.1 |
| Characterisation run by the bench (`model_characterize_cpu_s`) | 0 | 52.7 | 98.4 | 0 |

With the characterisation that it shares, a corner of the lane costs about 1 400 to 1 650 CPU s in a quiet CI run, against the 1 100 CPU s sought, and the deck and probe alone come to 1 016 to 1 178 s.

The lane deck sets the bench's cost, and it is close to the fewest time points that its length allows at the 3 ps step (about 6 960). A B source for the channel's far end, which sets no breakpoints, took 6% fewer points on the first 4 ns but only 1.8% less CPU time, so it was not kept (`doc/notes/characterisation-cpu.md`). The 20-bit preamble and the probe were cut before (`doc/notes/lane-bench-cpu.md`). The 136 compared bits could come down to 128, the next whole number of demux words above the 127 that the specification asks for, which would save about 45 CPU s a corner. The lane's and the model's decisions would then share as few as 117 bits where the bench requires 120, so the count was kept.

Larger savings need the maximum step. The lane deck, the probe and the model's clock and band decks take one step from `bench/ring_step.sh` (3 ps, or `LANE_MAX_STEP`), because the ring's simulated frequency moves with the step. At 4 ps every lane row was met at tt, ss_hot and ss_cold, with eye heights within 1.7% of those at 3 ps, and the deck and probe took 16 to 20% less CPU time (`doc/runs/lane_CORNER_step4p.txt`, commit d894ccf).

| Record `cpu_s` parts (CPU s) | tt 3 ps | tt 4 ps | ss_hot 3 ps | ss_hot 4 ps | ss_cold 3 ps | ss_cold 4 ps |
|---|---|---|---|---|---|---|
| Lane deck (`lane_cpu_s`) | 1 132.8 | 955.4 | 1 032.3 | 858.8 | 1 125.3 | 943.6 |
| Probe (`lane_probe_cpu_s`) | 97.4 | 78.3 | 88.3 | 70.7 | 94.0 | 79.4 |

The 3 ps columns are the records of commit d97c8f1 at tt and ss_hot, and `doc/runs/lane_ss_cold_step3p.txt` (commit 2920701) at ss_cold. At ff_cold the time step collapsed in the probe at 4 ps and in the deck at 3.5 ps (`doc/runs/lane_ff_cold_step4p.txt`, `lane_ff_cold_step3p5.txt`), so the step stays at 3 ps (`doc/notes/lane-max-step-4ps.md`).

The model's clock deck was cut from 24.6 ns to 13.2 ns, because the model reads only its charge-pump states and its `ck_err` skew. In one-off runs side by side it took 81.8 CPU s at tt and 71.4 at ss_cold, against 134.8 and 169.6 CPU s for the deck before, so the characterisation that the lane shares with the model bench is about 50 to 100 CPU s a corner shorter (`doc/notes/model-clock-deck-windows.md`).

The characterisation decks are keyed by the netlist cells that they reach, so a planted fault in one cell reruns only the decks that reach it (`doc/notes/characterisation-cpu.md`). The lane and model benches of a corner still share every deck, so the characterisation is counted once a corner in a CI run.
