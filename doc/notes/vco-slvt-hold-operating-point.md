# Lane operating point with an slvt ring

With every ring device in `slvt`, the lane's operating point failed at tt: source stepping gave up, and the transient operating point stopped with "timestep too small" at node `iref`, with every node of the VCO at nan. The VCO, fine DAC, charge pump and clock buffer alone converged in source stepping, and the lane converged with the same ring in `lvt`.

Swapping flavours stage by stage showed that the hold devices (`Nmp*`, `Npmp*`) decide it. They are now `lvt` and the rest of the ring stays `slvt`, and the lane converges in source stepping again. The hold devices are off or hold a rail while the ring runs, so the frequency moves by less than the fine resolution. If you change the ring's flavours, run the lane's operating point (`gminsteps=0`) before the lane itself.
