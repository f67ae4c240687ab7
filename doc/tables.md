# Kit tables

These figures size every transistor of the lane. They are simulated on the ASAP7 models with one fin at `l=20n`. Use them to pick a current density from the gm/ID, headroom or gain that you need, then scale by the fin count. The FO4 delay sets how many gate delays fit in a timing budget.

Two decks in `bench/tables/` produce them. Run them with `bench/ngrun CORNER DECK` at the corner you need. `gmid.sp` sweeps the gate and finds the bias for each drain current per fin, and `delay.sp` times a 2-fin inverter that drives four copies of itself. Both are schematic figures without layout parasitics apart from 0.15 fF of wire on each net of the inverter chain.

## nmos_lvt

Vds is 0.2 V in the first table and 0.35 V in the second. gm/gds is the intrinsic gain at that Vds.

| ID per fin (uA) | Vgs tt (V) | gm/ID tt (1/V) | gm/gds tt | Vgs ss_cold (V) | gm/ID ss_cold | Vgs ff_cold (V) | gm/ID ff_cold |
|---|---|---|---|---|---|---|---|
| 2 | 0.288 | 21.1 | 32 | 0.321 | 22.5 | 0.291 | 26.8 |
| 5 | 0.342 | 13.5 | 19 | 0.374 | 13.5 | 0.333 | 17.5 |
| 10 | 0.408 | 8.2 | 8.0 | 0.442 | 7.7 | 0.382 | 11.1 |
| 20 | 0.536 | 3.5 | 1.7 | 0.585 | 2.9 | 0.469 | 5.6 |

| ID per fin (uA) | Vgs tt (V) | gm/ID tt (1/V) | gm/gds tt | Vgs ss_cold (V) | gm/ID ss_cold | Vgs ff_cold (V) | gm/ID ff_cold |
|---|---|---|---|---|---|---|---|
| 2 | 0.285 | 21.5 | 49 | 0.318 | 23.0 | 0.288 | 27.0 |
| 5 | 0.337 | 14.2 | 38 | 0.369 | 14.1 | 0.329 | 18.1 |
| 10 | 0.398 | 9.1 | 26 | 0.431 | 8.6 | 0.376 | 11.9 |
| 20 | 0.500 | 5.0 | 11 | 0.544 | 4.4 | 0.452 | 7.0 |

A fin saturates near 38 uA at tt with 0.7 V on the gate and 0.35 V across it. Note that gm/gds falls steeply below 0.2 V of Vds, so a tail current copied at one Vds is 10 to 15% off at another (see the bias block).

## pmos_lvt

Vsd is 0.2 V in the first table and 0.35 V in the second.

| ID per fin (uA) | Vsg tt (V) | gm/ID tt (1/V) | gm/gds tt | Vsg ss_cold (V) | gm/ID ss_cold | Vsg ff_cold (V) | gm/ID ff_cold |
|---|---|---|---|---|---|---|---|
| 2 | 0.305 | 16.7 | 18 | 0.343 | 18.1 | 0.319 | 22.3 |
| 5 | 0.374 | 10.3 | 7.8 | 0.408 | 10.7 | 0.370 | 14.6 |
| 10 | 0.462 | 5.9 | 2.9 | 0.496 | 5.8 | 0.429 | 9.2 |
| 20 | 0.650 | 2.2 | 0.7 | not reached | | 0.538 | 4.2 |

| ID per fin (uA) | Vsg tt (V) | gm/ID tt (1/V) | gm/gds tt | Vsg ss_cold (V) | gm/ID ss_cold | Vsg ff_cold (V) | gm/ID ff_cold |
|---|---|---|---|---|---|---|---|
| 2 | 0.299 | 17.4 | 29 | 0.338 | 18.9 | 0.314 | 22.8 |
| 5 | 0.363 | 11.6 | 20 | 0.398 | 12.1 | 0.362 | 15.6 |
| 10 | 0.436 | 7.7 | 11 | 0.470 | 7.6 | 0.415 | 10.8 |
| 20 | 0.559 | 4.0 | 4.0 | 0.601 | 3.6 | 0.498 | 6.4 |

A pmos fin gives about 30 uA at tt with 0.7 V of Vsg and 0.35 V of Vsd, so plan on roughly 80% of the nmos current for the same fin count.

## Inverter delay

The delay is the mean of the rising and falling 50% delays of the middle stage.

| Corner | FO4 lvt (ps) | FO4 slvt (ps) |
|---|---|---|
| tt | 6.4 | 5.8 |
| ss_cold | 7.0 | 6.2 |
| ff_cold | 5.2 | 4.8 |
