# Start phase of the lane at ss_hot

## What was seen

On the tail-free `clkbuf` and the demux with local complements, the lane at ss_hot made no error in 136 bits, but its eye at the summer output was 68.3 mVppd against 148.9 mVppd from the model on the same bits and codes, so `model_agreement` was missed at 117.8% (`doc/runs/lane_ss_hot_p32.txt`, commit f24fa1d, 32-bit preamble). All 34 votes in the compared bits were down, and the eye centre sat 0.18 UI from the sampling instant. With a 64-bit preamble the eye was 107.7 mVppd and the miss 37.4% (`doc/runs/lane_ss_hot_p64.txt`, commit 2527bb0), again with 34 votes down and none up.

The phase trace of the 64-bit run shows why. The first transitions at the summer came 0.39 to 0.41 UI after the edge clocks, and the acquisition gear pulled that in at about 0.003 UI a bit. The phase was 0.24 UI at the end of the preamble and 0.06 UI at bit 200. The other corners started closer: -0.16 UI at tt and -0.27 UI at ss_cold, which the 64-bit preamble pulled in by bits 33 and 56, while ff_cold started within 0.01 UI.

## Cause

The start phase between the ring and the data is an accident of the bench. It is set by the channel's delay against the ring's start-up after `en`, and that start-up moves with the corner. The lane bench checks that the transistors carry data at lock, and the lock itself, from any phase and over 80 000 bits, is shown by the closed loop on the model. A preamble long enough to pull in 0.4 UI at ss_hot would need about 130 bits, about 420 CPU s more a corner than 32 bits.

## Fix

The lane bench now runs a probe first: the same deck and source up to 20 bits past the summer's first data, 3.5 ns in all. `phase_settle` takes the mean phase of its transitions, and the source of the full run is moved by that phase, so the run starts close to the phase that the loop locks at. The bench prints `lane_probe_phase_ui`, `lane_probe_transitions`, `lane_probe_cpu_s` and `lane_source_start_s`. The probe costs about 140 CPU s, less than the 32 preamble bits that it saves against 64. The 18 dB channel keeps its 32-bit preamble.

Later the probe was cut to 17 bits past the opening of its window, with the demux and the divider held as their clock loads, and the 18 dB preamble to 20 bits (`lane-bench-cpu.md`). The probe then found -0.174, +0.351, -0.294 and -0.046 UI at tt, ss_hot, ss_cold and ff_cold, and the phase settled by bit 12 at the first three corners and by bit 14 at ff_cold, one bit before the gear change (`doc/runs/lane_CORNER.txt`, commits 395a56f and b5299ef, schematic). The shorter window moved the probe's phase by 0.016 UI at ff_cold, and the demux and divider by 0.0003 UI (`lane-bench-cpu.md`).
