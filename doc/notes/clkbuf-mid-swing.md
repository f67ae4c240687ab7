# Slicer clocks restored at mid-swing

## Design

clkbuf decides every slicer clock edge on a complementary ring pair, `ph0`/`ph4` for `ck0` and `ck180` and `ph2`/`ph6` for `ck90` and `ck270`. Each pair drives an NMOS pair (6 fins, slvt) whose sources sit on `vss`, loaded by cross-coupled PMOS devices. Each load is in series with a 1-fin PMOS gated by the pair's own phase, which weakens the load as the phase rises. Node `bN` falls when `phN` rises, so each clock edge is set by the rising edge of one phase, and `ph4(t) = ph0(t + T/2)` makes the two halves of the period equal whatever the trip level. The odd pairs (`ph1`/`ph5`, `ph3`/`ph7`) carry the same circuit as dummies, so every ring phase sees the same load.

Each `b` node falls fast through its NMOS and rises slowly through the weak loads. In a smaller deck of vco, idac, cp and clkbuf with inverter loads on the clocks, an inverter on `b0` alone held the clocks high about 6% of a period too long, and an inverter on inverted `b4` errs the other way. `a0` is therefore driven by both, 3/3 fins from `b0` and 2/2 fins from `n4` (inverted `b4`), and the two errors cancel. The nodes `a0` to `a3` keep their polarity and feed the `en` latches, the NAND gates and the output drivers as before.

While `en` is low the ring holds `ph0` low and `ph4` at `vring`, so `b4` is low, `b0` is high, `a2` and `a3` are high and every clock is low. The clock gates, `en` latches, `ck_err` driver and dummy loads are unchanged apart from the dummy sizes below.

## What failed

The first inverter of each clock restored the ring phases with a trip point near 0.35 V while the ring swings from 0 to `vring` (0.38 to 0.48 V). The clocks were therefore restored about the top of the ring swing. In the clock path testbench at tt on commit 4e14737, `ck0` ran at 61.5% duty. The lane's own waveforms, listed in the design review (V2), gave 60.8% at tt, 57.4% at both slow corners and 65.3% at ff_cold, with `ck0` and `ck180` both high for 2 x 27 ps of every period at tt. The StrongARM precharge then got about 81 ps instead of 125 ps, and `en_err` changed 55.8 ps before the next `ck0` rise at tt.

## Cause

An inverter on a swing that stops 0.03 to 0.13 V above its trip point switches late on the rising edge and early on the falling one, and the error follows every change of `vring`. A differential stage with a tail has no room here, because the pair crosses at 0.20 to 0.235 V, below the Vgs of an NMOS pair, and a PMOS pair leaves 87 mV for a tail at ss_cold, 0.665 V.

## Fix

The first stage above. Its headroom is the lowest ring high level minus the highest ring level at which a `b` node falls through VDD/2, over the four live nodes on the rising edge of their own phase. The NMOS width sets that level, since the `b` node must fall while the ring is still rising. In the smaller deck 4 fins left 63 mV at ff_cold and 6 fins 72 mV. The series PMOS lowers the trip level by about 30 mV at tt.

The demux now makes every flop's complement clock from its own clock, so `ck0` and `ck180` carry about 120 demux gate fins each against 12 on `ck90` and `ck270`. The dummies were sized again in the clock path testbench at tt against the loads of the lane (four slicers, error slicer, dfe_sel, bbpd, cp and the demux of the `demux` branch with its own dummies):

| Dummy | Before | After |
|---|---|---|
| on `ck90` and `ck270` | 32/32 fins, 6 fF | 68/68 fins, 13 fF |
| on `ck180` | none | 18/18 fins, 3.5 fF |
| on `ck_err` | 10/10 fins, 2 fF | 22/22 fins, 4.4 fF |

Equal fins on `ck0` and `ck180` did not give equal loads, because the demux dummy on `ck0` is an inverter whose output swings against its gate. With the dummies of the previous clkbuf, `ck180` rose 2.4 ps early, `ck90` 4.8 ps early and `ck_err` 5.5 ps ahead of `ck0`. Each dummy output carries a capacitor in proportion to its fins, so its edge stays as slow as before (see the note on the error clock dummy edge at ff_cold).

## Results

Clock path testbench (`bench/blocks/clk_path.sp`, schematic, band 16, fine code 63), run with `signoff sim bench/blocks/clk_path.toml clk_path --corner CORNER` on commit 4fc05ba. `ff_hot_hv` is ff, 0.735 V, 125 C with `rscale` and `cscale` at 0.8.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_hv |
|---|---|---|---|---|---|
| Clock, GHz | 3.636 | 2.812 | 2.887 | 4.582 | 4.703 |
| `ck0` duty, % | 49.98 | 49.45 | 49.50 | 50.61 | 50.63 |
| `ck90` duty, % | 50.12 | 49.54 | 49.65 | 50.90 | 50.88 |
| `ck180` duty, % | 50.20 | 49.53 | 49.65 | 50.91 | 50.95 |
| `ck270` duty, % | 50.05 | 49.56 | 49.71 | 50.81 | 50.80 |
| `ck0`/`ck180` overlap, ps a period | 0.49 | 0 | 0 | 3.14 | 3.31 |
| Largest quadrature error, ps | 0.12 | 0.52 | 0.52 | 0.13 | 0.33 |
| `ck180` against half a period, ps | -0.12 | 0.52 | 0.52 | -0.05 | -0.33 |
| `ck_err` rise against `ck0`, ps | -1.11 | -2.07 | -1.30 | -1.02 | -0.96 |
| `ck_err` fall against `ck0`, ps | 0.88 | 1.04 | 1.00 | 0.89 | 0.98 |
| `en_err` before the next `ck0` rise, ps | 86.7 | 108.3 | 110.9 | 70.6 | 63.1 |
| Lowest ring high level, mV | 433 | 464 | 459 | 402 | 397 |
| First-stage trip level, mV | 320 | 293 | 337 | 330 | 294 |
| First-stage headroom, mV | 113 | 171 | 122 | 73 | 104 |
| clkbuf supply, uA | 332 | 264 | 234 | 447 | 557 |
| clkbuf power, mW | 0.232 | 0.175 | 0.156 | 0.328 | 0.409 |
| CPU, s | 398 | 399 | 430 | 407 | 387 |

At tt on commit 4e14737 the same testbench gave a largest quadrature error of 1.04 ps, `ck_err` 1.17 ps ahead of `ck0` and clkbuf at 0.098 mW (416 CPU s). The new clkbuf draws 0.232 mW at tt against its budget of 1.0 mW. The demux merge slowed the `ck0` rise at tt from 12.2 ps to 20.2 ps (20-80%) with the same 6/8-fin driver.

The clock start testbench (`bench/blocks/clk_start.sp`, schematic, commit 4fc05ba) shows no short first pulse:

| Figure | tt | ff_cold |
|---|---|---|
| `ck180` first pulse, ps | 119.6 | 89.6 |
| `ck180` fourth pulse, ps | 133.1 | 105.9 |
| `ck270` first pulse, ps | 125.9 | 97.2 |
| `e0` up before the first `a0` rise, ps | 20.5 | 14.0 |

As before, the first pulses are shorter than the running ones because `vring` starts at the supply.

The ring now carries 6 slvt NMOS fins and 1 PMOS fin on each phase instead of a 2/2 lvt inverter, which lowers the band frequencies by about 1%. The vco bench at tt (`signoff sim signoff/rx_lane.toml vco --corner tt`, 338 CPU s) gives band 18 at fine code 128 at 3.953 GHz against 3.995 GHz in the record on commit 9774330. The nearest band is now 19 at 4.034 GHz (band error 0.84%), overlap 11.9% and fine range over band step 4.83, so every row of that bench is met at tt. The other corners of the vco bench and the lane were not run on this clkbuf.
