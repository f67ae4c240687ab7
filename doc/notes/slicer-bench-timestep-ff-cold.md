# Time step collapse in the slicer bench at ff_cold

At ff_cold the first decisions of the slicer bench stopped with "Timestep too small" between 43 and 53 ps, naming node `ckm`, the output of the first clock inverter. The transient used a 4 ps maximum step. Of 20 decisions with inputs from -100 to +100 mV at trim codes 0 and -16, 7 failed, and larger inputs failed more often. Gear order 2, trapezoidal integration and `rshunt=1e9` each left some of them failing.

A 2 ps maximum step removed every failure in the same 20 decisions and took fewer Newton iterations in all (12912 against 20681), because no run ended in a collapse. Every transient of the bench now uses a 2 ps maximum step.
