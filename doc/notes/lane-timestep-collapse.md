# Lane time step collapse

Three lane runs at tt stopped with "Timestep too small" at 2.4 ns and 6.4 ns, each time naming node `iref`. The bias nodes were steady at those instants. At the failing point the demux outputs and `ck270` were switching, and the demux outputs drove nothing but their own wire capacitance.

Two changes each removed the failure in a 3 ns run: a maximum step of 2 ps instead of 3 ps, or next-stage loads in the bench. The bench now loads every demux output with 1 fF (the logic's flop input and wire), both divided clocks with 2 fF, and `iref` with a 100 fF pin, and every node carries 1 Gohm to ground (`rshunt`), because a floating node inside an off stack was the likely cause. The step stays at 3 ps.

Note that an aborted transient still exits 0 in batch mode. The lane script reads the log for the abort.
