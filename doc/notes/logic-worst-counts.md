# Worst-case counts one cycle short

The time-outs of the sequencer are twice the worst-case counts in `rx_pkg`, and the module testbenches also require each engine to finish inside its count. The frequency acquisition that cannot reach its target ended 32 reference cycles past the first count, and offset calibration one word past its count, because the counts left out the decision cycle after each counting window and the cycle in which done is raised.

The counts now include both, so every engine finishes inside its own count in its testbench, with the margin of 2 of the time-outs kept on top.
