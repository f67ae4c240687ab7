# d edge feeds through the DT steering gates

The DT steering devices (63 fins a side) keep toggling with `d` even when every weight bit is clear, because the select switches only disconnect their sources. Their gate-drain capacitance couples each `d` edge into `sum_p` and `sum_n` in opposite directions, which shows as a differential kick of about 4 mV at tt lasting a few picoseconds. It is part of the real tap response, so the lane and the model see it.

The first exponential fit of the IIR step counted this kick and reported a 6.7% fit error at t = 0. The testbench now judges the fit from half a UI after the `d` edge, where the cursors are sampled, and the error there is below 3% at tt.
