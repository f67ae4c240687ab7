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

Each of the eight vote NAND4 outputs (`u0a`, `u0b`, `d0a`, `d0b`, `u1a`, `u1b`, `d1a`, `d1b`) carries 1 fF, scaled by `cscale`. The maximum step stays 3 ps and no solver option was changed.

| Run (schematic, ff_cold, 3 ps) | Before | After |
|---|---|---|
| Lane deck of the failed run, to 4 ns, 1 fF unscaled on the vote outputs | stops at 2.302 ns | runs 4 ns (264 CPU s) |
| Same, 1 fF on the charge pump switch gates instead | stops at 2.302 ns | stops at 2.302 ns (195 CPU s) |
| Lane deck, 27 ns, 1 fF times `cscale` (and 1.5 fF times `cscale`) | stops at 2.302 ns | passes 2.302 ns, stops at 5.305 ns (357 CPU s each) |

The stop at 5.305 ns falls on a `ck0` rising edge together with `ck_err`. See the note on the `dke` edge at ff_cold.

## Cost

The load slows the 4-high pull-down of every vote gate. In the phase detector and charge pump testbench (`bench/blocks/bbpd_cp.sp`, schematic, ss_cold) the vote logic settles 108.9 ps after `ck90`, up from 52.2 ps, of the 187 ps to the next `ck0` edge. The votes and the charge pump steps of that testbench did not change (4.0 votes a window in each direction, 7.42 uA and 1.86 uA steps).

With the change, the lane's operating point (the same deck with `op`) still converges in source stepping at tt (9.5 CPU s) and ss_cold (35 CPU s).
