# Measurements are lost between batch runs and control scripts

## What was seen

In the first phase detector and charge pump testbench every `.meas` result was printed in the log, but the `.control` section that computed the pump steps from them reported that none of the vectors existed.

## Cause

In batch mode (`ngspice -b`, as `bench/ngrun` runs it) the `.meas` cards are evaluated outside the control script, and their results are not stored as vectors that the script can use. Each `dc` or `linearize` command also opens a new plot, so a vector defined before it is not found by name afterwards.

## Fix

The testbenches run the analysis with `run` inside `.control` and use `meas` commands there, which do create vectors. Print each result before the next analysis, or refer to an older plot explicitly (for example `tran1.vsup`).
