# Unequal slicer clock loads

## What was seen

The clock path testbench loaded each slicer clock with 8 fF and `ck_err` with 3 fF. In the lane, `ck0` and `ck180` carry the demux and phase detector flops, about 135 fins of gate each, while `ck90` and `ck270` carry about 34 and `ck_err` 10. With the real blocks hung on the clocks (clk_path, schematic, tt) the quadrature error was 5.3 ps and `ck_err` rose 4.5 ps ahead of `ck0`, which undid the matched error-slicer clock.

## Fix

clkbuf carries dummy inverters whose outputs sit on a wire capacitor: 32/32 fins on each of `ck90` and `ck270` and 10/10 on `ck_err`, so all five drivers see about the same ratio of load to drive. In the same testbench the quadrature error is 0.6 ps, `ck_err` rises 0.04 ps ahead of `ck0`, and clkbuf draws 75 uW against 49 uW before. The testbench now loads the clocks with the four slicers, the error slicer, dfe_sel, bbpd, cp and demux as wired in the lane, and the lane prints `quad_error_ps` and `err_skew_ps` from its own clocks. The lane bench at tt (schematic, commit c601340) gave 0.34 ps and -0.03 ps.

The first cut used MOS capacitors (drain, source and bulk on one rail) for the dummy load. They balanced the clocks as well, but left singular internal nodes that the lane bench reads as a failed run at ss_cold and ff_cold.
