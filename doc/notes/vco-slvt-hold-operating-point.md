# Lane operating point with an slvt ring

With every ring device in `slvt`, the lane's operating point failed at tt: source stepping gave up, and the transient operating point stopped with "timestep too small" at node `iref`, with every node of the VCO at nan. The VCO, fine DAC, charge pump and clock buffer alone converged in source stepping, and the lane converged with the same ring in `lvt`.

Swapping flavours stage by stage showed that the hold devices (`Nmp*`, `Npmp*`) decide it. They are now `lvt` and the rest of the ring stays `slvt`, and the lane converges in source stepping again. The hold devices are off or hold a rail while the ring runs, so the frequency moves by less than the fine resolution. If you change the ring's flavours, run the lane's operating point (`gminsteps=0`) before the lane itself.

## The hold devices at ss_cold

With the later VCO (stacked mirrors and the rvt base current) and `lvt` hold devices, the lane's operating point failed at ss_cold: source stepping gave up, and the lane bench stopped at its first time point with every node at nan. The same failure came with the codes of the closed loop or of `codes_tt.txt`, with or without the mismatch table, and without the front end, the demux or the phase detector. A deck of `bias`, `vco` and `idac` alone failed in the same way at ss_cold. In that small deck:

| Ring variant | ss_cold | tt, ss_hot, ff_cold |
|---|---|---|
| as it was (hold devices `lvt`) | failed | not run |
| every ring device `lvt` | converged | not run |
| coupling pairs `lvt` | converged | not run, ring 12% slower at tt (VCO bench, nearest band 14) |
| coupling PMOS `lvt` | converged | converged |
| coupling NMOS `lvt` | failed | not run |
| hold devices `rvt` | failed | not run |
| hold devices `slvt` | converged | converged |

The hold devices are now `slvt`. The whole lane's operating point (schematic, `codes_tt.txt`, no mismatch) then converged in source stepping at all four corners. The hold devices are off or hold a rail while the ring runs, so the ring's frequency hardly moves. If you change the ring's flavours, run the lane's operating point (`gminsteps=0`) at every corner before the lane itself.
