# Lock flag in run

The design review (V6) found that `lock_o` stayed high after the lane had stopped receiving. After a 1% step of the VCO at 150 us on the model, the flag stayed high for 100 us while 7.8% of bits were in error. A host that stopped sending, with both taps at zero, kept it high for 80 us on both channels. The four closed-loop cases that now cover it failed in the same way on the logic before the change, with the flag still set at the end of each run.

The cause was that `lock_o` was only the run state, and the run monitor judged only the CDR's votes and the fine code's rail. A 1% step is beyond what the bang-bang loop follows. The loop slips cycles with its votes balanced, so the integral path does not move, the fine code stays off the rails and the transitions keep coming. With no input and both taps at zero, the slicers decide on noise, which also gives qualified transitions. With the taps on, the DFE feedback makes a 1010 pattern instead, which has none, and that is why the older quiet-host case tripped.

The run monitor now has two more checks on its 4.1 us window, each with its own failure code. The recovered-clock count that frequency acquisition reads must stay within 8 of 2048 (code 9). In a window where the error threshold was the LMS's own, at least 64 error slicer samples of a +1 decision must lie above it, and the threshold less the error slicer zero must end at 4 codes or more (code 10). `doc/logic.md` (Lock monitor) gives the reasons for each number, and the pause that any threshold sweep in run must drive.
