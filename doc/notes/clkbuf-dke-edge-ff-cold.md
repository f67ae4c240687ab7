# Error clock dummy edge at ff_cold

## What was seen

With the vote gate outputs loaded, the lane deck at ff_cold (schematic, `codes_ff_cold.txt` with band 4 and fine 138, mismatch seed alder, 3 ps maximum step) ran past 2.302 ns but stopped at 5.305 ns with "Timestep too small" (357 CPU s). It stopped at exactly the same time with 1 fF and with 1.5 fF on the vote outputs. The stop fell on a `ck0` rising edge that came together with a `ck_err` edge (one in four), where the even data slicer and the error slicer evaluate and the dummy inverter on `ck_err` switches its output `dke`. With the step held to 0.25 ps from 5.2 ns, the deck ran through 5.356 ns (532 CPU s). The fastest full-swing edges between that `ck_err` edge and 5.31 ns were these (20-80%):

| Node | Edge |
|---|---|
| `xse.din` (even slicer, input pair drain) | 2.9 ps fall |
| `xerr.din`, `xerr.dip` (error slicer, input pair drains) | 3.2 and 3.4 ps fall |
| `xbuf.dke` (dummy on `ck_err`, 2 fF times `cscale`) | 3.4 ps fall |

The input pair drains of the slicers fall this fast at every clock edge, and in the 3 ps run `dke` and the error slicer nodes moved by 0.3 to 0.38 V a step at each of the five `ck_err` edges up to the stop.

## Cause

The cause was not separated further. Each of three changes let the same deck run through 5.6 ns (3 ps, about 350 CPU s each):

| Change | Result |
|---|---|
| 4 fF instead of 2 fF times `cscale` on `dke` | runs 5.6 ns |
| 0.5 fF on the error slicer's `dip` and `din` | runs 5.6 ns |
| 0.3 fF on the error slicer's `fp` and `fn` | runs 5.6 ns |

The load on `dke` was kept, because `dke` is a dummy that drives nothing, so its load changes no function. Its 2 fF were meant to give 4 to 5 ps at ff_cold (see the note on the lane time step at ff_cold), but in the lane it fell in 3.4 ps. A load on the error slicer's internal nodes would move its offset and speed.

## Fix

`Cl_dke` was 4 fF, scaled by `cscale`, and is 2 fF again. In attempt 4 of the ff_cold time step attempts, a load on the error slicer latch outputs let the lane run through at ff_cold with the 2 fF dummy, and 8 fF on `dke` stopped the lane at 6.312 ns (see the note on the larger ck_err dummy load). The rest of this section describes the 4 fF load as it was run. The maximum step stays 3 ps and no solver option was changed.

| Run (schematic, ff_cold, 3 ps) | Before | After |
|---|---|---|
| Lane deck, 27 ns, vote outputs loaded | stops at 5.305 ns (357 CPU s) | passes 8 ns, stops at 10.316 ns (663 CPU s) |
| VCO bench (`signoff sim ... vco --corner ff_cold`) | not run | every row met: band error 0.60%, overlap 15.8%, fine over step 6.7, drift room 70.4 codes (562 CPU s) |

In the clock path testbench (`bench/blocks/clk_path.sp`, schematic, tt, 386 CPU s each) the rising `ck_err` edge moved from 1.17 ps to 1.20 ps ahead of `ck0` and the falling one from 0.35 ps to 0.39 ps, and the quadrature errors, duty cycle and edge times did not change.

The lane's operating point (the same deck with `op`) still converges in source stepping at tt (9.3 CPU s) and ss_cold (35.9 CPU s).

## Open

The stop at 10.316 ns falls on the same kind of edge, a `ck0` rising edge together with `ck_err`, so the load on `dke` moved the stop rather than removing its cause. The error slicer's input pair drains and latch nodes at that edge are the next suspects: with the `dke` load, either 0.3 fF on the error slicer's `fp` and `fn` or 0.5 fF on its `dip` and `din` let the deck run through 11 ns (3 ps, 568 CPU s each). Neither is in the netlist, because their effect on the error slicer's offset and speed has not been measured. The lane deck was not run to its end (27 ns) at ff_cold.
