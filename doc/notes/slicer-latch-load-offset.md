# Slicer offset from the output latch load

The first cut of the slicer hung its SR latch (two NAND gates) directly on the StrongARM output nodes `fp` and `fn`. With trim 0 and no mismatch, the bisection found a trip point of +10.6 mV at tt instead of zero.

The NAND inputs present a gate load that depends on the state of the latch, so the previous decision left `fp` and `fn` with unequal capacitance. The regeneration nodes are sensitive to that imbalance, and it showed up as an input-referred offset that follows the previous bit.

The latch now hangs on the buffered `rz_p` and `rz_n`, as a ratioed pair of cross-coupled inverters set and reset by NMOS pull-downs. The output inverters are always reset to the same state, so `fp` and `fn` see a symmetric load at every decision. The trip point at trim 0 dropped to -0.16 mV.
