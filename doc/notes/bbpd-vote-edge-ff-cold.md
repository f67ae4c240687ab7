# Fast vote gate edge at ff_cold

## What was seen

The lane deck at ff_cold (schematic, `codes_ff_cold.txt` with band 4 and fine 138, mismatch seed alder, 3 ps maximum step) stopped at 2.302 ns with "Timestep too small ... trouble with node iref". The copy of the failed run, rebuilt from the per-block netlists, stopped at exactly the same time (202 CPU s). With every node saved, the last accepted step showed `d1b` in the phase detector rising 0.41 V in one 3 ps step, 24 ps after a `ck0` rising edge. With the step held to 0.25 ps from 2.2 ns, the same deck ran through 2.35 ns (406 CPU s), and `d1b` rose in 2.2 ps (20-80%) at 2.303 ns.

## Cause

`d1b` is the output of a four-input vote NAND with 1-fin devices. Three of its inputs (`edb`, `odb`, `ydb`) come from flops clocked on `ck0`, and on that edge all three fell together, so three pull-ups lifted an output that carries only one NAND2 input and its wire. Every vote gate has two or three such inputs. The same gate alone, driven by 6 ps input edges, gives these times:

| Load on the output | ff_cold: 3-input rise (20-80%) | ff_cold: delay, one input rising | tt: delay | ss_cold: delay |
|---|---|---|---|---|
| none | 1.6 ps | 6.0 ps | 7.8 ps | 9.4 ps |
| 1 fF times `cscale` | 3.9 ps | 21.4 ps | 34.3 ps | 48.2 ps |

Loads on the four charge pump switch gates (`da1g` fell in 2.1 ps right after `d1b`) did not help. The slicer outputs `qy` and `qyb` switched in 2.0 to 2.1 ps in the same window without stopping the run, so the edge rate alone does not decide a stop.

## Fix

Each of the eight vote NAND4 outputs (`u0a`, `u0b`, `d0a`, `d0b`, `u1a`, `u1b`, `d1a`, `d1b`) carries 0.15 fF, scaled by `cscale`. The maximum step stays 3 ps and no solver option was changed. The load was 1 fF at first. The smaller load was chosen in attempt 4 of the ff_cold time step attempts, where the lane ran through at ff_cold with it together with a load on the error slicer latch outputs.

| Run (schematic, ff_cold, 3 ps) | Before | After |
|---|---|---|
| Lane deck of the failed run, to 4 ns, 1 fF unscaled on the vote outputs | stops at 2.302 ns | runs 4 ns (264 CPU s) |
| Same, 1 fF on the charge pump switch gates instead | stops at 2.302 ns | stops at 2.302 ns (195 CPU s) |
| Lane deck, 27 ns, 1 fF times `cscale` (and 1.5 fF times `cscale`) | stops at 2.302 ns | passes 2.302 ns, stops at 5.305 ns (357 CPU s each) |
| Lane deck, present design, 4 ns, 0.3 fF or 0.5 fF times `cscale` | stops at 2.302 ns | runs 4 ns (212 and 221 CPU s) |
| Lane deck, present design, 27 ns, 0.15 fF times `cscale` and the error slicer load | stops at 2.302 ns | runs 27 ns (1291 CPU s) |

The stop at 5.305 ns falls on a `ck0` rising edge together with `ck_err`. See the note on the `dke` edge at ff_cold.

Note that 0.15 fF slows the 3-input rise only from 1.4 ps to 1.7 ps at ff_cold in the gate testbench of attempt 4 (`build/try/gate`, which gives 3.8 ps with 1 fF), and 0.3 fF gives 2.0 ps. The load changes the sequence of time steps more than it removes a fast edge. A stronger or weaker gate does not slow the edge: with `pmos_rvt` or `pmos_sram` pull-ups the bare gate still rises in 1.35 ps and 1.38 ps, and input edges of 20 ps instead of 6 ps still give 2.5 ps.

## Cost

The load slows the 4-high pull-down of every vote gate. The phase detector and charge pump testbench (`bench/blocks/bbpd_cp.sp`, schematic) was run at every corner with the bare gates and with 0.15 fF and 0.3 fF times `cscale`. Its own figure `vote_logic_ps` times `u0` alone. The worst of the four vote nets (`u0`, `d0`, `u1`, `d1`) over the whole run was also taken from the waveforms, and `u1` and `d1` are the later ones. Every figure is the time after `ck90`, against the 187 ps to the next `ck0` edge. Runs are in `build/try/bbpd/`.

| Corner | Bare: `u0`, worst | 0.15 fF: `u0`, worst | 0.3 fF: `u0`, worst |
|---|---|---|---|
| tt | 41.3 ps, 49.4 ps | 46.6 ps, 54.4 ps | 51.6 ps, 59.1 ps |
| ss_hot | 57.0 ps, 76.9 ps | 72.7 ps, 85.6 ps | 81.0 ps, 94.2 ps |
| ss_cold | 52.2 ps, 62.3 ps | 60.2 ps, 75.4 ps | 73.6 ps, 83.3 ps |
| ff_cold | 30.1 ps, 36.0 ps | 33.2 ps, 38.8 ps | 36.2 ps, 41.6 ps |

With 1 fF, `u0` settled 108.9 ps after `ck90` at ss_cold. The votes (4.0 a window in each direction, acquisition and tracking) and the charge pump steps (7.42 uA and 1.86 uA at ss_cold) did not change with the load at any corner.
