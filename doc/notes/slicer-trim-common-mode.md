# Trim step that moved with input common mode

The first trim network biased both trim gates at a fixed 0.50 V, divided from `vdd`. At tt the trim step was 2.58 mV at an input common mode of 0.45 V, 2.09 mV at 0.50 V and 1.70 mV at 0.55 V, a spread of plus or minus 20% across the range that the summer can deliver.

The trip point moves by the trim gate difference times the ratio of trim-pair to input-pair gm. With the trim gates fixed, a lower input common mode starves the input pair while the trim pair keeps its current, so the ratio and the step rise.

Each trim gate now takes its bias from `in_p` and `in_n` through two equal resistors, so it follows the input common mode and the ratio holds. The differential input cancels at the gate, and the resistors draw well under 1 uA from the summer. The step is now within 2.5% of its value at 0.50 V across 0.45 V to 0.55 V. The error slicer threshold network uses the same scheme.
