# Time step collapse in the vco bench

The first band deck of the vco bench, with a maximum step of 4 ps, stopped at 31.6 ns with "timestep too small" at the change from band 2 to band 1 at fine code 128, at tt. The same deck with the trapezoidal method, with code edges of 30 ps, without the 1 kohm source resistors, or with every code edge moved by 13.7 ps failed at the same step, while a short deck that starts at band 2 and makes the same change ran through. No cause was found in the circuit. With a maximum step of 3 ps the deck runs through, so the bench uses 3 ps. The step stays at its maximum almost everywhere, so this costs about a third more CPU time than 4 ps.

A drift deck at ss, -40 C and 0.665 V then stopped at 54.5 ps, on the 10 ps rising edge of `en` that starts the ring. The bench now gives `en` a 20 ps edge, as the lane does.
