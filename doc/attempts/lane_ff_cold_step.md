# Lane at ff_cold: time step collapse

The lane bench at ff_cold trains its codes (band 4, fine 138, mismatch seed alder) and finds the lane's operating point, but its transient stops with "Timestep too small ... trouble with node iref" before the compared bits, so the rows `prbs7`, `prbs7_bits` and `model_agreement` have no figure at ff_cold. The record is `doc/runs/lane_ff_cold.txt` (commit 3a0d92c, stop at 2.302 ns). Each stop so far has been a node that switches in 1.5 to 3.5 ps while the live gates switch in 6 to 8 ps and the clocks in 13 to 20 ps. Every run below is schematic at ff_cold with the 3 ps maximum step of the lane, and none changes a solver option.

## Attempt 1: clock path loads (in the design)

The unloaded dummy inverters of clkbuf and an oversized `en_err` driver in clkdiv switched in 1.5 to 3 ps. Their outputs now carry capacitors and the driver is 1/1 fins (review row O2, `doc/notes/lane-ff_cold-timestep.md`, `doc/notes/clkdiv-en_err-edge.md`). The model's clock deck then ran at ff_cold, and 8 ns lane decks with the earlier VCO ran through. With the present VCO the lane's transient then stopped at 2.302 ns.

## Attempt 2: vote gate loads in bbpd (not in the design)

At 2.302 ns the vote NAND4 output `d1b` rose in 2.2 ps, because three of its inputs fall together on `ck0`. 1 fF times `cscale` on each of the eight vote outputs slowed that rise to 3.9 ps, and the lane deck then passed 2.302 ns and stopped at 5.305 ns (357 CPU s). The load costs vote timing: in `bench/blocks/bbpd_cp.sp` at ss_cold the vote logic settles 108.9 ps after `ck90` instead of 52.2 ps, of the 187 ps to the next `ck0` edge. That margin has not been reviewed, so the change is not in the design.

## Attempt 3: the `ck_err` dummy and the error slicer (not in the design)

The stop at 5.305 ns falls on a `ck0` edge that comes with a `ck_err` edge, where the error slicer's input nodes `dip` and `din` (3.2 to 3.4 ps), the even slicer's `din` (2.9 ps) and the `ck_err` dummy output `dke` (3.4 ps with 2 fF) were the fastest nodes. On top of attempt 2, 4 fF on `dke` moved the stop to 10.316 ns in a 27 ns run (663 CPU s). With 0.5 fF on the error slicer's `dip` and `din`, or 0.3 fF on its `fp` and `fn`, as well, 11 ns decks ran through (about 570 CPU s each). Those slicer loads change the error slicer's offset and speed, which were not measured, so none of this attempt is in the design either.

## Where it stands

Three attempts moved the stop from 0.62 ns to past 11 ns, and each found a further node with an edge of about 3 ps at ff_cold, most of them on the edge that `ck_err` shares with `ck0`. The next step is the error slicer with loads on `dip`, `din` or `fp`, `fn`, measured for offset and clock-to-q at every corner, together with a review of the vote timing of attempt 2, and then the lane at ff_cold to its end.
