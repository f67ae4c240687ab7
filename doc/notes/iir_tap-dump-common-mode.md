# IIR tap dump path moved the summer common mode

In the first cut every unset IIR bit dumped its current into its own load through a device of the same fin count as its tail, gated at `vdd`. That device held the tail drain at 0.30 V, while a set bit's tail sat at 0.19 V behind the Gm pair and its select switch. Channel-length modulation of the `vbn` tails then gave about 0.1 mA less current at full weight than at weight 0, so the summer common mode rose 7.3 mV between calibration and full weight at tt.

The select switches now have twice the tail's fins, which cuts their drop to about 0.035 V, and the dump devices have about 0.56 times the tail's fins, so both paths hold the tail drain near 0.22 V. The shift is now below 1.5 mV at every corner. The DT tap does not show the effect because its split pair and its steering pair have the same total fins and the same gate voltage.
