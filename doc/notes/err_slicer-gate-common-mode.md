# Error slicer threshold gate common mode

## What was seen

A first ladder of 80k and 160k fed the gates with 0.45 of the ladder and 0.55 of the summer's common mode. At tt the gate difference moved 4.89 mV a code, but the trip point moved only 2.56 mV a code (0.52 of it), where the 400k ladder had given 0.81. The run used the error slicer alone at a 0.47 V input common mode (schematic, not recorded).

## Cause

The ladders centre on vdd/2 (0.35 V at tt). A larger share of the ladder pulled the threshold gates to about 0.42 V, 50 mV below the input pair's gates, so the threshold pair carried less current and its gm fell against the input pair's. The low gate also nears the threshold voltage at full scale, where the pair compresses.

## Fix

A pull-up from each gate to vdd lifts it back near the summer's common mode, which is 0.68 to 0.72 of vdd over the corners (`summer_cm_run_mv` in the err_slicer records). The trip point then moves 0.94 to 0.96 of the gate difference (`trip_per_gate`). The first pull-up of 203k centred the gate on 0.68 vdd and gave 182.8 mV of full scale at ss_cold, where the summer sits at 0.72 vdd, 2.8 mV above the row. With 174k the gate sits near 0.70 vdd, and with 154k to each summer output the full scale is 193.8 mV at ss_cold (`doc/runs/err_slicer_ss_cold.txt`, schematic).
