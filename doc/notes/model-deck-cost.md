# Model decks over their CPU budget

## What was seen

The first characterisation ran far over its 5-minute budget at tt. The tap deck took 30 CPU seconds for its zero-weight and DT runs (3 ns) with held StrongARMs on the summer output, and 7 seconds with 7.5 fF a side in their place. The front-end step took 100 CPU seconds for 10 ns, and the clock deck 188 seconds with the divider in it. The DT response with capacitors differed by 0.44% (81.78 against 81.42 mV).

## Cause

The held slicers' precharged internal nodes force small time steps throughout the transient, and the divider's flops switch on every `ck0` edge.

## Fix

The front-end and tap decks load the summer with 7.5 fF a side, the clock deck holds `en_err` high and loads `ck0` with 1 fF in place of the divider, and the front-end record ends once its pulse has settled. The characterisation now takes about 185 CPU seconds at tt.

The tap deck also met a singular matrix at `vbc` in the operating point after an `alter`, so it keeps ngspice's gmin stepping, which the lane skips.
