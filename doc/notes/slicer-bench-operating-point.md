# Operating point of the slicer bench

Each decision of the slicer bench is a short transient that starts from a fresh operating point. Every one of those operating points failed the direct Newton iteration and went through dynamic gmin stepping, about 380 iterations, more than the 140 ps transient after it took, so the operating point cost more than half of the CPU time. Two 1-fin inverters alone need the same ramp from a zero start on this kit. The operating point also left the slicer's hold latch and `dfe_sel` at their metastable balance (0.337 V on both sides at tt).

`slicer_trim` now runs one settled cycle at each trim code that a search stays on (code 0, both end codes and each seed's final code), with clock low and both latches holding a 1, and loads the deck again with a `.nodeset` of every node that no source drives. An operating point at that code then converges in about 10 iterations, and the latches start every decision from a defined state. The binary search of the trim still pays the gmin ramp at each new code, because the ladder nodes start far from their values.
