# Short first pulse of ck180 and ck270

## What was seen

While `en` is low the VCO holds `ph0` low and `ph4` at `vring`, which leaves the clkbuf inputs `a2` and `a3` high. Each slicer clock was a NAND of its input and `en`, so `ck180` and `ck270` rose with `en`, before the ring moved, and their first pulse ended at the ring's first edge. The slicers, dfe_sel and the first flops saw that partial pulse once at every start.

## Cause

The NAND takes `en` at any point of its clock input's cycle. A gate that is enabled while its input is high cuts the first pulse short.

## Fix

Each of the four slicer clock gates takes `en` through its own latch, which is open only while the gate's input is low and holds while it is high. `a0` and `a2`, and `a1` and `a3`, are complements, so each latch is clocked by its own input and the opposite one, and every input carries the same latch load. A NOR with the inverted `en` forces the latch output low while `en` is low, so the latch has one DC state. `ck0` and `ck90`, whose inputs are low at the release, start as before. `ck180` and `ck270` skip the partial pulse and start on the next whole one. The ring itself stops when `en` falls, so the last pulse is not protected.

`e0` must be up before `a0` first rises, which at ff_cold comes 27 ps after `en`. With a 2/3-fin inverter for the inverted `en` and 2-fin NOR PMOS devices, `e0` leads `a0` by 12 ps at tt, 8 ps at ff_cold and 17 ps at ss_cold.

## Results

First pulse after `en` rises, in `bench/blocks/clk_start.sp` (schematic, bias, vco, idac, cp and clkbuf with the model's clock loads, band 16, fine 128, 3 ps maximum step). Before is the clkbuf of commit 7906bbc. The fourth pulse stands for the running clock.

| Corner | Clock | First pulse before, ps | First pulse after, ps | Fourth pulse after, ps |
|---|---|---|---|---|
| tt | ck0 | 117.4 | 117.3 | 160.4 |
| tt | ck90 | 125.3 | 125.9 | 159.2 |
| tt | ck180 | 38.6 | 134.9 | 158.7 |
| tt | ck270 | 92.0 | 144.0 | 159.2 |
| ff_cold | ck0 | 82.2 | 82.5 | 138.9 |
| ff_cold | ck90 | 91.7 | 92.8 | 136.8 |
| ff_cold | ck180 | 29.3 | 104.3 | 136.2 |
| ff_cold | ck270 | 65.0 | 116.1 | 136.8 |

Every first pulse is still shorter than the running one, because `vring` starts at the supply and the ring runs fast for its first cycles. That is the ring's own start and not a cut pulse. The latch loads lengthen the running high phase by 1.3 ps at tt and 2.3 ps at ff_cold (fourth pulse 159.1 and 136.6 ps before), which adds to the duty error of the pending row `vco_clock_duty`.
