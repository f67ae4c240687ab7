# Lane time step at ff_cold

## What was seen

Once the lane found its operating point at ff_cold, two 3 ns runs of the lane deck (schematic, codes_tt, 3 ps maximum step) stopped at 1.28 ns and 1.74 ns with "Timestep too small ... trouble with node iref". In the first, the waveforms up to the stop showed a normal `ck90` rising edge with the edge slicer evaluating, every bias node steady and no node out of range. As in the note on the lane time step collapse, `iref` is the first node of the list, and the names of such failures have not pointed at the cause.

## Workaround

With a 2 ps maximum step the same ff_cold deck ran the 3 ns through. The lane bench keeps 3 ps, so a lane run at ff_cold will likely stop until its step is reduced there. The cause was not established.
