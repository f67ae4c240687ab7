# Lane time step at ff_cold

## What was seen

Once the lane found its operating point at ff_cold, two 3 ns runs of the lane deck (schematic, codes_tt, 3 ps maximum step) stopped at 1.28 ns and 1.74 ns with "Timestep too small ... trouble with node iref". The waveforms up to the stop showed a normal `ck90` rising edge with the edge slicer evaluating, every bias node steady and no node out of range. With a 2 ps maximum step the same deck ran the 3 ns through. The model's clock deck (bias, vco, idac, cp and clkbuf) stopped the same way at 3.14 ns, so the model bench gave no figure at ff_cold. `iref` is only the first node of the list and did not point at the cause.

## Cause

The dummy inverters that balance the clock loads in clkbuf (32/32 fins on `ck90` and `ck270`, 10/10 on `ck_err`, and 4/5 on `ge`) drove nothing but 0.12 fF of wire at ff_cold. Their outputs (`dk1`, `dk3`, `dke`, `dl`) switched in 1.5 to 2.5 ps (20-80%, clock start-up deck with a 0.25 ps step), while the live gate outputs `g0` to `g3` take 6 to 8 ps and the clocks 13 to 20 ps. In the 3 ps runs they swung more than 0.5 V within one time step. The failure was first seen with the commit that brought in these inverters (c601340). In the model's clock deck the last steps before the stop show `dl` falling 0.47 V in one step on a `ck0` falling edge, and in the lane the stop fell on a `ck90` edge, which switches `dk1`.

## Fix

Each dummy output carries a capacitor that slows its edge to 4 to 5 ps at ff_cold, near the live gate outputs: 6 fF on `dk1` and `dk3`, and 2 fF on `dke` and `dl`, all scaled by `cscale`. Together with the clock gate latches they raise clkbuf from 76 uW to 98 uW at tt. The maximum step stays 3 ps and no solver option was changed.

| Run (schematic, ff_cold, 3 ps) | Before | After |
|---|---|---|
| Model clock deck, 24.6 ns | stops at 3.14 ns | runs through |
| Lane deck with the earlier VCO (commit c601340), codes_tt | stops at 0.62 ns | runs 3 ns and 8 ns, but other codes stop on the `en_err` edge |
| Model bench (`signoff sim ... model --corner ff_cold`) | no figure | every row met, lock in 133.7 us on both channels (`doc/runs/model_ff_cold.txt`) |

Other lane decks at ff_cold still stopped on a second fast edge, that of `en_err` (see the note on the fast en_err edge). The lane deck with the present VCO finds no operating point at ff_cold (source stepping fails), with or without the capacitors, so its transient at ff_cold was run with the VCO of commit c601340. See the note on the lane operating point with the present VCO.

## Effect on the clock balance

The loaded dummies draw less Miller charge from the clocks they balance, so the balance moved. In the clock path testbench (`bench/blocks/clk_path.sp`, schematic, tt, the lane's loads, 2 ps step) the largest quadrature error went from 0.53 ps to 1.06 ps and `ck_err` from 0.04 ps to 1.13 ps ahead of `ck0`, with the clock gate latches and the smaller `en_err` driver also in. The `ck0` duty cycle went from 60.9% to 61.5% and clkbuf from 76 uW to 98 uW. The dummy sizes were not retuned for this.
