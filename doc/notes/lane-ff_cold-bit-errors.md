# Bit errors of the lane at ff_cold

## What was seen

Once the lane ran through at ff_cold, it made 16 errors in 136 compared bits (schematic, 0.3 fF on the vote gate outputs, codes from the model with band 4 and fine 137, mismatch seed alder, `build/try/lane_ff_e`). The other rows of the bench were met there: eye height 158.5 mV, eye width 0.868 UI, 0.523 pJ a bit, and 2.4% between the eye of the model and that of the lane. The records at tt, ss_hot and ss_cold (commit 3a0d92c, before the doubled feedback wire loads) have no errors.

Every error is a sent 0 read as 1, in even and odd bits alike (7 and 9), and in each case the same slicer's decisions two bits before and after were 1. The decision on the summer output is therefore lost where it falls from 1 to 0, while the eye at the summer output, taken at the sampling clocks, is open by 158 mV.

## Cause

Not found yet. The open eye points past the summer and the DFE taps, to what follows the sampling instant: the data slicers' return-to-zero outputs, dfe_sel or the demux at ff_cold. No block testbench of these has been run at ff_cold with the lane's clocks.

## Fix

None yet. The rows `prbs7` and `prbs7_typical` are missed at ff_cold.
