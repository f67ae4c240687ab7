# Demux flops clocked by overlapping phases

## What was seen

The lane made 16 errors in 136 bits at ff_cold, every one a sent 0 read as 1, while the data slicers decided as the summer did (`doc/notes/lane-ff_cold-bit-errors.md`). The demux testbench drove ideal complementary clocks at 50% duty, so it could not show the fault. In the lane the buffered clocks run at about 65.5% duty at ff_cold, and ck0 and ck180 are both high for about 38 ps after each ck180 rise.

The demux testbench now takes the clock duty as a setting and holds isolated zeros and ones (010 and 101) in every sample stream and in the error bit. On the old demux at ff_cold it gives:

| Duty | demux_errors (failed reads of 238) | Record |
|---|---|---|
| 50% | 0 | `doc/runs/demux_ff_cold_duty50_old.txt` |
| 67.5% | 48 | `doc/runs/demux_ff_cold_duty67p5_old.txt` |

Both ran on commit dc30ce4, which is the testbench of this change with the old demux. Each output bit of seven words is read early and late in its word, so a bit that is wrong for the whole word counts twice. The old demux was not run at the other corners.

## Cause

Every `dmx_flop` took its complement clock from the opposite VCO phase (ck0 for the ck180 shift flops, and so on). While both phases are high, the flop's master and slave pass devices conduct at once. The slave pass device then fights its keeper, and the next bit reaches the master before ck0 falls, so a 0 between two 1s is overwritten. The fault needs the overlap, which is why the old demux has no error at 50% duty.

## Fix

Every flop now makes its complement from its own clock with a 1-fin inverter. That covers the ck180 shift chains, the ck0, ck90 and ck270 retimers (`Xfea`, `Xfxa`, `Xfoa`, `Xfra`, `Xfob`) and the clk1g load flops, which shared one 2-fin inverter before. The inverter's output `ckb` trails `ck` by 4 to 8 ps, against a clock-to-q of 10 ps or more at tt, ss_cold and ff_cold, so no bit can race through a flop, and the pass devices fight their keepers only for that long. These figures come from a three-flop chain of the new flop on the schematic.

| Corner | ck to ckb, ck rising / falling (ps) | Clock to q, q rising / falling (ps) |
|---|---|---|
| tt | 5.5 / 7.0 | 13.0 / 15.8 |
| ss_cold | 6.9 / 8.4 | 16.1 / 20.0 |
| ff_cold | 4.1 / 5.6 | 10.2 / 12.0 |

The en keepers are unchanged, so every flop still holds one DC state while `en` is low.

Each flop now loads only its own clock, with 6 gate fins including its inverter. The demux's gate fins on each clock are:

| Clock | Before | After, flops alone | After, with dummies |
|---|---|---|---|
| ck0 | 88 | 12 | 120 |
| ck180 | 88 | 120 | 120 |
| ck90 | 12 | 6 | 12 |
| ck270 | 12 | 12 | 12 |
| clk1g | 72 | 102 | 102 |

Without dummies ck0 would carry 108 fins less than ck180, which would skew the pair in clkbuf. A 54/54 dummy inverter on ck0 and a 3/3 one on ck90 make the demux load of ck0 equal to that of ck180, and of ck90 equal to that of ck270. Note that ck0 and ck180 each carry 32 more fins than before while ck90 and ck270 are unchanged, so the quadrature balance that clkbuf sets with its own dummies must take the new loads. clkdiv drives 30 more fins on clk1g.

## Results

`make demux-duty` runs the demux testbench at the four locked corners at 50% and 67.5% duty (`bench/demux/demux.toml`, outside CI) and writes `doc/runs/demux_CORNER_dutyD.txt`. At 67.5% ck0 and ck180 overlap for 2 x 43.75 ps a period. `make demux-duty DEMUX_LABEL=old` names the records of a variant. All figures are from the schematic.

| Corner | Duty | demux_errors | Latest output change after clk1g (ps) | Power (uW) | CPU s | Exit | Record |
|---|---|---|---|---|---|---|---|
| tt | 50% | 0 | 20 | 67.4 | 334.0 | 0 | `doc/runs/demux_tt_duty50.txt` |
| tt | 67.5% | 0 | 20 | 67.4 | 421.4 | 0 | `doc/runs/demux_tt_duty67p5.txt` |
| ss_hot | 50% | 0 | 27 | 65.5 | 350.4 | 0 | `doc/runs/demux_ss_hot_duty50.txt` |
| ss_hot | 67.5% | 0 | 27 | 65.6 | 406.3 | 0 | `doc/runs/demux_ss_hot_duty67p5.txt` |
| ss_cold | 50% | 0 | 25 | 58.4 | 355.2 | 0 | `doc/runs/demux_ss_cold_duty50.txt` |
| ss_cold | 67.5% | 0 | 25 | 58.5 | 423.8 | 0 | `doc/runs/demux_ss_cold_duty67p5.txt` |
| ff_cold | 50% | 0 | 16 | 74.3 | 357.2 | 0 | `doc/runs/demux_ff_cold_duty50.txt` |
| ff_cold | 67.5% | 0 | 16 | 74.4 | 432.9 | 0 | `doc/runs/demux_ff_cold_duty67p5.txt` |

Every run of the new demux ran on commit 889e97b and printed `demux_errors = 0`, reading 238 bits of seven words each. The latest output change after clk1g and the power do not move with the duty. At ff_cold and 50% the old demux settled its outputs 23 ps after clk1g and drew 45.2 uW, and the new one takes 16 ps and 74.3 uW, the difference being the 42 local inverters and the dummies.

The lane has not been rerun on the new demux.
