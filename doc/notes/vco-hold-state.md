# VCO hold state and the clock-path operating point

The first hold pulled `vring` to ground and set `ph4` high with a 1-fin PMOS while `en` was low. The operating point of the VCO, clkbuf and clkdiv together then failed (gmin and source stepping both gave up), although each block converged on its own.

The cause was the ring's own PMOS devices. With `vring` at ground, a high `ph4` discharges through the PMOS of its driving inverter and of the cross-coupled pair, whose source and drain swap. `ph4` settled at a mid level, so `ck0` and every flip-flop in clkdiv sat near their trip points at DC.

The fix gates the two crossing stages instead. The driver of `ph0` is a NOR with `en` inverted and the driver of `ph4` a NAND with `en`, so with `en` low the ring holds `ph0` low and `ph4` at `vring` with no device fighting another. No current flows in the ring, `vring` rises to the supply, and every phase and clock sits at a rail. Every other stage carries the same series and parallel devices, tied on or off, so that the four stages stay matched (phase error 0.13 degrees at tt).
