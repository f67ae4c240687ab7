# Fast en_err edge at ff_cold

## What was seen

With the clkbuf dummy outputs loaded, lane decks at ff_cold (schematic, VCO of commit c601340, 3 ps maximum step) still stopped with "Timestep too small": at 0.963 ns with codes_tt and at 6.53 ns with the fine code at 120, both with the clock gate latches, and at 3.72 ns with the fine code at 120 before the latches. The stop at 0.963 ns fell on the first rising edge of `en_err`. It stayed at exactly the same time when the dummy loads were raised to 20 fF or replaced by plain capacitors, and it went away with 1 fF more on `en_err`.

## Cause

The `en_err` driver in clkdiv had 2/3 fins for a load of one NAND input in clkbuf (2/3 fins of gate) and its wire. At ff_cold its 20-80% rise took 3.0 ps in a test deck of the driver and its load, equal to the maximum step, while the live clock gate outputs take 6 to 8 ps. The model's clock deck ties `en_err` to the supply, so only the lane sees this edge.

## Fix

The driver is 1/1 fins, which gives a 6.1 ps rise at ff_cold. `en_err` changes once in four `ck0` cycles and settles well before the `ck0` edge it enables.

| Lane deck at ff_cold (schematic, VCO of commit c601340, 3 ps) | Before | After |
|---|---|---|
| codes_tt, fine 127 | stops at 0.963 ns | runs 8 ns |
| fine 120 | stops at 6.53 ns | runs 8 ns |
| fine 133 | not run | runs 8 ns |
