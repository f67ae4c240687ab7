# Lane operating point at ss_hot and ff_cold

## What was seen

The lane deck (schematic, codes_tt, 18 dB channel) found no operating point at ss_hot and ff_cold. Source stepping failed, the transient operating point then stopped with "Timestep too small; initial timepoint: trouble with node iref", and the last iterate was NaN on every node. `iref` is only the first node of the list, so the name pointed nowhere. At tt and ss_cold the same deck converged.

An `op` of the ss_hot deck did converge once, and its solution showed every state-holding loop on its metastable point: `fp` = `fn` in the odd data slicer, `rzo_p` = `rzo_n` = 0.536 V, `d` = `db` = 0.460 V in dfe_sel, `ql` = `qlb` in every hold latch, and the clkdiv counter and the first demux and bbpd flops near 0.33 V. A `tran` of the identical deck failed, and removing the bbpd alone made `op` fail, so convergence was a matter of luck.

## Cause

With `en` low the held VCO left `ck180` and `ck270` high, so the odd data slicer evaluated at DC. Its pulses drive dfe_sel, `d` drives the DT and IIR taps, and the taps move the summer input that the same slicer evaluates. The DFE feedback is inverting, so this DC loop has no latched solution and the only one is the metastable point, where the Jacobian is nearly singular. Every other latch and flop was bistable at DC as well.

## Fix

`en` now holds every latch and flop in one state (see the enable table in the block interfaces). clkbuf gates all four slicer clocks with `en`, so every StrongARM precharges at DC and the DFE loop is open. Each hold latch, the dfe_sel keeper and one node in each loop of every flop is a NAND (or NOR with the inverted enable) that `en` forces, so no loop has gain while `en` is low. The bias loop was checked for a zero-current state and has none while `iref` flows, so it has no start-up device.

With the change, the operating point of the lane deck (schematic, codes_tt) converged at all four corners with no singular-matrix warning, and 3 ns of the deck ran at ss_hot and ss_cold with the 3 ps maximum step. At ff_cold the transient stopped at 1.28 ns and 1.74 ns with the time step collapsing during a `ck90` edge, and ran the 3 ns with a 2 ps step (see the note on the ff_cold time step). The whole lane bench at tt (schematic, `signoff sim` at commit c601340) compared 136 bits with 0 errors, with an eye of 171.8 mVppd and 0.866 UI and 0.414 pJ/bit. It reported 2145 s of analysis time against 1304 s in the earlier record, on a machine loaded well past its cores, and a first attempt on that machine hit the bench's 40-minute limit.

The error slicer's hold latch still has two states at DC, because err_slicer has no `en` port. The lane converged with it at all four corners, and it should get the same NAND keeper.

The release of `en` is not clean. While the ring is held, the inputs of the `ck180` and `ck270` gates are high, so both clocks rise as soon as `en` does, before the ring moves, and the first `ck180` pulse is short (51 ps against about 165 ps at ss_cold, 3 ns lane deck, schematic). The slicers, dfe_sel and the first flops see that partial pulse once at every start, long before the preamble ends. Each slicer clock gate now takes `en` only while its own input is low, so every clock starts with a whole pulse (see the note on the short first pulse of ck180 and ck270).
