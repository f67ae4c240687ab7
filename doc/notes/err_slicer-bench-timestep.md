# Error slicer bench time step and operating point

## What was seen

Three decks of the error slicer bench stopped with a collapsed time step or found no operating point (schematic, runs not recorded except where named):

- A single transient through all 127 codes, with the code bits as PWL sources, stopped at the first change of sign ("trouble with node xdut.tl" with the clock low, and "ge" with the `ck_err` driver in the deck), at 10 ps to 1 ns maximum steps.
- The settling transient at a 10 ps maximum step stopped at tt on the first `ck_err` edge ("trouble with node ge").
- The settling transient's operating point failed at ss_cold with the deck's default options.

## Cause

With the clock low, the tail node `tl` is held only by the subthreshold currents of four devices, and the operating point left the output latch near its balance. A code change of every bit then gave the solver a nearly singular matrix. The settling deck's step was too coarse for the fast edges of the `ck_err` driver.

## Fix

The gate difference of each code comes from its own operating point, with a 1 GOhm `rshunt` on every node, no first Newton run and no gmin ramp, so source stepping converges in about 90 Newton steps. `en` is low at every operating point, so the output latch has one state. The settling transient runs at a 5 ps maximum step, which came within 0.003 mV of a 1 ps step on the gate difference, and also takes `rshunt`. The four records then ran through (`doc/runs/err_slicer_CORNER.txt`).
