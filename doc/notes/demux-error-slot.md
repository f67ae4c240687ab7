# Error bit slot in the word

## What was seen

clkdiv passes `ck_err` on the `ck0` edge that raises `clk1g` (clk_path, schematic, tt: `clk1g` 61 ps after `ck_err`). The error decision therefore belongs to the even bit that `ck0` samples on that edge, which the demux puts in `dout2` of the next word, next to `errq`. The demux testbench instead changed the error decision one `ck0` period later and expected it beside `dout3`, so the bench and the lane disagreed on the slot.

## Fix

The slot is `dout2`: `errq` of a word is the error decision from the `ck0` edge that sampled that word's `dout2`. The demux testbench now changes the error input 50 ps after the `ck0` edge that raises the word clock and expects it in the next word. The demux itself is unchanged. At ss_cold the testbench passed with 0 errors (schematic, with `.options rshunt=1e9`).
