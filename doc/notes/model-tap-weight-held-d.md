# Tap weight changed while d is held

The first closed-loop model run at ss_cold set the lock flag on the 6 dB channel at 167.5 us, and about 7 us later the decisions went wrong in 40 to 50% of the bits in every window, while the lock flag stayed set. The summer voltages at the data instants still had an inner opening of 232 mV when the errors began, so the decisions had moved away from the voltages: the summer had drifted by more than half the eye.

The model added a tap's response only on an edge of d, scaled by the weight at that edge. When the LMS changed the DT weight while d was held, nothing was added, but the next edge of d removed the held level at the new weight. Every weight change while d was held left the difference on the summer for good. On the 6 dB channel the LMS in run steps the DT weight between -1 and +2 many times a microsecond, so the offset walked away.

The model now adds the change of the held tap output (half the response's final value times d, for the DT and IIR taps together) as a step when a weight or tau code is applied. The decaying part of the IIR responses already on the node keeps its old weight, which is a transient of a few tau. The same run then locked at 158.3 us with no error over 80 000 bits after lock.

The same change made calibration fail (code 4) at ss_cold, because the model held the IIR filter input at its last d, so a weight of 63 added the IIR tap's whole reach (about 75 mV) to every slicer, beyond the trim range. The hold now takes the filter input to its mid level, as the calibration at IIR weights of +63 and -63 assumes, so the IIR tap adds no signal while it is held.
