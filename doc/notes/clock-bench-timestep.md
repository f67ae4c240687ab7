# Time step collapse in the clock bench

The clock bench with a 4 ps maximum step stopped at 1.643 ns at tt (schematic, band 18, fine 128, commit 1ed6e2d with the headroom probes moved to the b nodes). The log shows six singular-matrix warnings at node `n.xgx.x3.nmfp#t`, in a flop of the first-edge stream generator, and then "Timestep too small ... trouble with node iref". ngspice exited with an error, and the bench failed as it should.

No cause in the circuit was looked for. The generator flop is the demux's static flop, and the same run with a 2 ps step went past that time without a warning. The bench now uses a 3 ps maximum step, the lane's, and a run at 1.5 ps is the check that the step does not move the figures.
