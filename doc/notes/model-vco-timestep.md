# Ring frequency follows the time step

## What was seen

The model's clock deck first ran with a 1 ps maximum step and gave 3.9975 GHz at band 16, fine 64, close to the VCO bench. The lane runs the same ring about 0.27% slower. The same deck with a 2 ps maximum step gave 0.14% less at band 16, fine 128, and with the lane's 3 ps step it gave 3.9874 GHz at fine 64. The proportional path alone tracks only about 0.1% in the tracking gear, so a model running at the 1 ps frequency would slip against the lane.

## Cause

The simulated period depends on the allowed time step, most likely through the integration error on the ring's edges, which last a few picoseconds. The exact mechanism was not established, nor how much of the lane's 0.27% it explains beside the loads named in the note on the VCO offset in the lane.

## Fix

The clock deck uses the lane's options and its 3 ps maximum step, so the model sees the frequency that the lane simulates. The band-16 fine-128 point also moved 0.17% between the start and the end of the 21 ns clock transient, which the table does not hold. Both are numerical or settling effects of the decks, not of the ring, and the 1 ps figure is the more accurate one for the circuit.
