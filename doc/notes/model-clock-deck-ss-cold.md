# Model clock deck without an operating point at ss_cold

With the slvt ring and the enable-gated clock buffer, the model's clock deck (`bench/model/clock.sp`: bias, vco, idac, cp and clkbuf) stopped at ss_cold with "Timestep too small; initial timepoint" before its first time point. It ran with the lane's options, which skip gmin stepping (`gminsteps=0`).

Cause: source stepping alone does not reach the operating point of the new ring with its stacked mirrors at ss_cold. The node named in the message (`iref`) is only the first node of the list.

Fix: the clock deck keeps gmin stepping. A run of the same deck at ss_cold with it converged and gave the full band and fine table and a `ck_err` skew of 3.35 ps.

Later: at ff_cold the same deck stopped at 3.14 ns with a collapsed time step, with or without gmin stepping. That was the ff_cold step collapse of the lane, caused by unloaded dummy inverter outputs in clkbuf (see the note on the lane time step at ff_cold), and the deck runs through at ff_cold since they were loaded.
