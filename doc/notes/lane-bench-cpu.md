# Lane bench CPU

## What was seen

In the CI run of commit 6c325ee the lane deck took 935 to 1094 CPU s a corner, the start-phase probe 141 to 166 s and the characterisation that the lane shares with the model bench 286 to 297 s, the largest part of a CI run that was over its 11 000 CPU s. The full run simulated 180 bits with a 32-bit preamble, while the phase had settled within 0.05 UI by bit 12 at every corner, and the probe ran the whole lane for 3.5 ns.

## Cause

Bit 12 is the first bit that the settling check can judge, because the probe leaves the lane close to its lock phase and the check needs a mean of four transitions. A 32-bit preamble was kept from before the probe. The probe simulated the demux and the divider, 1,071 of the lane's 2,658 transistors, although it reads only the summer and the edge clocks, and it ran 20 bits past the opening of its window where the six transitions of PRBS7 bits 5 to 14 fall within 17. Both decks also simulated 0.3 ns before `en` rose.

## Fix

- The 18 dB preamble is 20 bits. Bit 12 reaches the summer 5 UI after it is sent, so the acquisition gear ends three bits after the earliest settling bit.
- The probe runs 17 bits past the opening of its window and saves only the four vectors that `phase_settle` reads.
- The probe's netlist is `analog/rx_lane.sp` without `Xdmx` and `Xdiv`, which the bench takes out with awk, and with their clock loads as capacitors (6.98, 0.58, 5.03 and 0.47 fF on `ck0` to `ck270`, from `bench/blocks/clock_loads.sp` at tt) and `en_err` held low. The bench stops when it does not find exactly those two instances.
- `en` rises at 0.03 to 0.05 ns and the source starts at 0.23 ns, 0.27 ns earlier than before, with the same 0.18 ns between them.

The maximum step was left at 3 ps. A 4 ps step would save about a quarter of both decks, but the ring's simulated frequency moves with the step and the model's clock decks must run the ring at the lane's step, and the lane's earlier collapses of the time step were at 3 ps and larger.

## Result

The bench before the change (commit 1506155) ran again at tt and ss_hot, two at a time, to give records on the same machine as those after it. Both are from the schematic, on 8 cores shared with other jobs.

| Part (CPU s) | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| Lane deck (`lane_cpu_s`) | 962.4 | 728.5 | 898.2 | 684.5 |
| Time points of the lane deck | 8 314 | 7 699 | 8 292 | 7 672 |
| Probe (`lane_probe_cpu_s`) | 133.2 | 57.0 | 142.1 | 51.5 |
| Time points of the probe | 1 255 | 1 030 | 1 255 | 1 030 |
| Characterisation decks that the bench ran itself | 142.9 | 0 | 132.0 | 0 |
| Band measurement, closed loop and measurements | 62.4 | 54.6 | 108.2 | 101.5 |
| Whole bench (`cpu_s`) | 1 300.9 | 840.1 | 1 280.5 | 837.5 |

Before is `doc/runs/lane_tt_before.txt` and `lane_ss_hot_before.txt`, and after is `doc/runs/lane_tt.txt` and `lane_ss_hot.txt` (commit 395a56f). The characterisation differs because the runs before found only some of their decks shared: the old clock deck has another content key.

Without the characterisation the bench came down by 318 and 311 CPU s, but not all of that is the change. The lane deck lost 7.4% of its time points and 24% of its CPU time. The first 6 ns of the two tt decks, run side by side at once (one-off runs, not recorded), took 254.7 and 271.1 CPU s for the same 2 177 time points each, so a time point costs the same in both decks, and the rest of the difference is the machine's load during the records. At equal cost a time point, the deck saves about 70 CPU s a corner and the probe, with 18% fewer time points on 60% of the transistors, about 65 to 80 CPU s. The bench as a whole therefore saves about 140 to 155 CPU s a corner by itself, short of the 250 CPU s sought. The 3 ps step, which sets the cost a simulated nanosecond, was not changed (see above).

The ss_cold and ff_cold records of commit b5299ef took 1 201.6 and 1 259.6 CPU s, with probes of 85.8 and 90.6 CPU s and decks of 964.3 and 1 069.0 CPU s, against 1 411.2 and 1 460.9, 172.4 and 165.1, and 1 081.1 and 1 191.8 CPU s in the records of commit 420b939, which ran under another load. Their decks took 125 and 139 ms a time point against 95 and 89 ms at tt and ss_hot for about the same 7 700 time points, so those CPU seconds follow the machine's load more than the corner.

Every lane row was met at the four corners. The phase settled by bit 12 at tt, ss_hot and ss_cold and by bit 14 at ff_cold, one bit before the acquisition gear ended, so ff_cold has the least room. One-off probe decks on the ff_cold run's source and codes (schematic, not recorded) separate the two cuts of the probe. The whole lane to 17 bits gave -0.0467 UI in 154.9 CPU s, and the record's own probe without the demux and divider gave -0.0464 UI in 90.6 CPU s, so taking those blocks out moves the phase by 0.0003 UI. Run to 20 bits, the cut netlist gave -0.0303 UI, because the seventh transition (after a run of three) changes the mix of run lengths in the mean. The 17-bit probe therefore starts the lane 0.016 UI further from its lock phase at ff_cold, which the acquisition gear pulls in within the preamble. The record of commit 420b939 at ff_cold found -0.004 UI on other tap codes (DT 8, IIR 9 at tau 5, against DT 13, IIR 2 at tau 13 now), so it does not bound the probe's error.
