# Fast chg edge stalls the time step at -40 C

In the charge testbench a `chg` edge of 1 ns stopped ngspice with "Timestep too small" about 1.5 ns into the edge, at ss_cold and ff_cold and also at tt with a 1 ns edge. The node it named moved with the netlist (`iref`, then `vdd` with the bias block replaced by ideal stand-ins), so it points at no single device. The stall is with `chg` near 0.1 V, where the buffer's enable switches, its gate pull-up and the pad sinks are all in weak inversion at once.

A 10 ns edge runs at every corner. The testbench now raises `chg` before the transient starts and empties the coupling capacitors by stepping the idle source from 0.5 V to 0 V, and it releases `chg` with a 10 ns edge. In the lane, `chg` is static during a run, so the lane is not exposed. A testbench that toggles `chg` must give it an edge of 10 ns or slower.
