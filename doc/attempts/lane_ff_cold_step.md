# Lane at ff_cold: time step collapse

Up to attempt 3, the lane bench at ff_cold trained its codes (band 4, fine 138, mismatch seed alder) and found the lane's operating point, but its transient stopped with "Timestep too small ... trouble with node iref" before the compared bits, so the rows `prbs7`, `prbs7_bits` and `model_agreement` had no figure at ff_cold. The record of that state was made at commit 3a0d92c (stop at 2.302 ns), and the present record in `doc/runs/lane_ff_cold.txt` is described under attempt 4. Each stop up to attempt 3 was a node that switches in 1.5 to 3.5 ps while the live gates switch in 6 to 8 ps and the clocks in 13 to 20 ps. Every run below is schematic at ff_cold with the 3 ps maximum step of the lane, and none changes a solver option.

## Attempt 1: clock path loads (in the design)

The unloaded dummy inverters of clkbuf and an oversized `en_err` driver in clkdiv switched in 1.5 to 3 ps. Their outputs now carry capacitors and the driver is 1/1 fins (review row O2, `doc/notes/lane-ff_cold-timestep.md`, `doc/notes/clkdiv-en_err-edge.md`). The model's clock deck then ran at ff_cold, and 8 ns lane decks with the earlier VCO ran through. With the present VCO the lane's transient then stopped at 2.302 ns.

## Attempt 2: vote gate loads in bbpd (not in the design)

At 2.302 ns the vote NAND4 output `d1b` rose in 2.2 ps, because three of its inputs fall together on `ck0`. 1 fF times `cscale` on each of the eight vote outputs slowed that rise to 3.9 ps, and the lane deck then passed 2.302 ns and stopped at 5.305 ns (357 CPU s). The load costs vote timing: in `bench/blocks/bbpd_cp.sp` at ss_cold the vote logic settles 108.9 ps after `ck90` instead of 52.2 ps, of the 187 ps to the next `ck0` edge. That margin has not been reviewed, so the change is not in the design.

## Attempt 3: the `ck_err` dummy and the error slicer (not in the design)

The stop at 5.305 ns falls on a `ck0` edge that comes with a `ck_err` edge, where the error slicer's input nodes `dip` and `din` (3.2 to 3.4 ps), the even slicer's `din` (2.9 ps) and the `ck_err` dummy output `dke` (3.4 ps with 2 fF) were the fastest nodes. On top of attempt 2, 4 fF on `dke` moved the stop to 10.316 ns in a 27 ns run (663 CPU s). With 0.5 fF on the error slicer's `dip` and `din`, or 0.3 fF on its `fp` and `fn`, as well, 11 ns decks ran through (about 570 CPU s each). Those slicer loads change the error slicer's offset and speed, which were not measured, so none of this attempt is in the design either.

## Attempt 4: smaller vote load and an error slicer latch load (in the design)

The attempt started from the loads of attempts 2 and 3 on the present design, whose summer and DT feedback nets carry twice the wire load. The bench (`signoff sim ... lane --corner ff_cold`, `build/try/lane_ff_a`) trained codes with those loads (band 4, fine 138, DT weight 11, IIR weight 2 and tau 1) and wrote its deck, which was then rerun with ngspice with changed loads in its cell netlist. Every run is schematic at ff_cold, mismatch seed alder, 3 ps maximum step, and all loads are scaled by `cscale`.

| Deck (`build/try/deck_X`) | Vote outputs | `dke` | Error slicer `fp`, `fn` | Length | Result | CPU s |
|---|---|---|---|---|---|---|
| A | 1 fF | 4 fF | 0.3 fF | 27 ns | runs through | 1223 |
| B | 1 fF | 8 fF | none | 27 ns | stops at 6.312 ns | 350 |
| C | 0.5 fF | 4 fF | none | 4 ns | runs through | 221 |
| D | 0.3 fF | 4 fF | none | 4 ns | runs through | 212 |
| E | 0.3 fF | 2 fF | 0.3 fF | 27 ns | runs through | 1165 |
| F | 0.3 fF | 4 fF | 0.3 fF | 27 ns | runs through | 1174 |
| G | none | 2 fF | 0.3 fF | 4 ns | stops at 2.302 ns | 132 |

Both stops fell where earlier ones had, B on a `ck0` edge shared with `ck_err` and G on the vote gate edge of attempt 2. The vote load and the error slicer load are each needed, and the `dke` load of attempt 3 is not. Smaller error slicer loads and the loads on its `dip` and `din` were not tried.

The model trains other codes with the 2 fF dummy (fine 137, DT weight 12, IIR tau 5), so deck E is not the deck that the bench builds for that design. The bench was run with 0.3 fF on the vote outputs, the error slicer load and the 2 fF dummy (`build/try/lane_ff_e`) and ran through: 16 errors in 136 bits, eye height 158.5 mV, eye width 0.868 UI, 0.523 pJ a bit, model agreement 2.4% (1295 CPU s for the deck). Its deck with 0.15 fF on the vote outputs (`build/try/deck_H`) also ran through 27 ns (1291 CPU s).

The design now has 0.15 fF on each vote gate output, 0.3 fF on each error slicer latch output and the 2 fF dummy of attempt 1. The record `doc/runs/lane_ff_cold.txt` (commit 02d42ef, 1666 CPU s, 1324 CPU s for the deck) ran through with the same codes as `lane_ff_e`. It gives 16 errors in 136 bits, eye height 158.5 mV, eye width 0.868 UI, 0.523 pJ a bit and a model agreement of 2.4%, so the rows `prbs7` and `prbs7_typical` are missed at ff_cold and the bench exits 1. Every other row of the bench is met there.

Gate sizing was tried first, on the vote NAND4 alone at ff_cold with 6 ps input edges (`build/try/gate`). With `pmos_rvt` or `pmos_sram` pull-ups the 3-input rise stays at 1.35 ps and 1.38 ps (1.40 ps with `pmos_lvt`), because the edge follows the falling inputs, so no device change slows it without a load. A 2-fin pull-down stack with 1 fF gives 3.8 ps with a pull-down delay of 15.9 ps (12.9 ps bare, 28.5 ps with 1 fF on the 1-fin stack), but it doubles the NMOS load on the flops, and it was not run in the lane. Note that the loads act on the sequence of time steps more than on an edge rate, since 0.15 fF slows the gate alone only from 1.4 ps to 1.7 ps.

### Cost

| Change | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Vote outputs, 0.15 fF | vote nets settled after `ck90` (worst net), of 187 ps | 54.4 ps | 85.6 ps | 75.4 ps | 38.8 ps |
| Same, bare gates | | 49.4 ps | 76.9 ps | 62.3 ps | 36.0 ps |
| Error slicer, 0.3 fF | clock to q at 2 mV, slower edge | 53.9 ps | 82.0 ps | 73.5 ps | 36.0 ps |
| Same, bare latch | | 46.3 ps | 68.9 ps | 60.8 ps | 32.0 ps |
| Error slicer, 0.3 fF | threshold step a code | 2.014 mV | 1.910 mV | 1.842 mV | 2.081 mV |
| Same, bare latch | | 1.975 mV | 1.867 mV | 1.795 mV | 2.045 mV |

The votes, the charge pump steps and the error slicer offset do not change. The details are in the notes on the fast vote gate edge and on the error slicer latch load at ff_cold. The slicer and vco benches were not run, because the data slicer and clkbuf are as before (the slicer bench does not hold the error slicer).

## Where it stands

The lane runs through at ff_cold, so the step stop is removed. It makes 16 errors in 136 bits there, every error a 0 read as 1, while the eye at the summer is open by 158 mV and the data slicers decide as the summer does, so the demux is where the errors arise. That failure has its own note. The loads of attempt 4 are in the design with their measured costs, which take at most 86 ps of the 187 ps of the vote path and 82 ps of the 187.5 ps of the error decision, both at ss_hot. The lane bench was not rerun at tt, ss_hot or ss_cold with these loads, and the lane's operating point with them was checked only at ff_cold.
