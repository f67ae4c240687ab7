# Time step collapse in the clock bench

The clock bench with a 4 ps maximum step stopped at 1.643 ns at tt (schematic, band 18, fine 128, commit 1ed6e2d with the headroom probes moved to the b nodes). The log shows six singular-matrix warnings at node `n.xgx.x3.nmfp#t`, in a flop of the first-edge stream generator, and then "Timestep too small ... trouble with node iref". The same deck with a 2 ps step ran past that time with no warning.

With a 3 ps step the bench ran through at tt and ss_hot, but at ff_cold it stopped at 6.41 ns after 382.4 CPU s (`doc/runs/clock_ff_cold_step3p.txt`, commit a72935a), with singular matrices in generator, demux and bbpd flops (`n.xgx.x3.nmtn#di`, `n.xpd.xfx.nmfp#t`, `n.xdmx.xfx2.nsfp#di`, `xgy.x6.qbx`). The lane deck needs a 2 ps step at ff_cold for the same kind of collapse (see the note on the lane time step at ff_cold).

No cause in the circuits was looked for. The bench now uses a 2 ps maximum step at every corner. At tt, halving the step from 3 ps to 1.5 ps moved every duty by 0.15 to 0.18 points and left demux_errors at 0 (`doc/runs/clock_tt_step3p.txt` at 3 ps against a 1.5 ps run that was not recorded). The halving from 2 ps to 1 ps was not run.
