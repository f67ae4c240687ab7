# Ring start-up in the first step of a vco deck

## What was seen

The vco bench runs each fine code (0, 128 and 255) as its own transient from the operating point and steps the band code in it. With the first step at 0.5 ns, as in the earlier single deck, the table at tt had the same fine-0 column as before to every printed digit, but decks that started at bands 26 to 29 and were measured over the same first step gave 0.3 to 0.5% more than the stepped table at fine 0.

A deck of band 28 at fine 128 held for 6 ns from its operating point (tt, maximum step 3 ps) showed why. Measured over 0.4 ns windows, the ring ran 5.1410 GHz from 0.6 ns, 5.1331 GHz from 1.1 ns and 5.1315 GHz from 2.6 ns on. Band 0 at fine 0 ran 2.6079 GHz from 0.6 ns and 2.6008 GHz from 1.4 ns on. The ring runs 0.2 to 0.4% fast for about a nanosecond after `en` rises.

## Cause

The first step of a transient began 0.6 ns after the start, inside the ring's start-up. In the single deck only the first band at fine 0 sat in that window. With one transient a fine code, the first band sits there at all three fine codes, and in the drift decks at ss, which hold one band, every point of the table does. At ss_hot the held code of `drift_room_codes` moved from 59.5 to 55.6 codes for that reason alone, while `drift_room_pct`, which reads fine 0 only, did not move.

## Fix

The first step now starts 1 ns after the start (`lead` in `bench/vco/vco.sh`), where the ring is within about 0.03% of its settled frequency. The bench takes 1.5 ns more a deck for it. At tt band 0 moved by 0.42, 0.16 and 0.09% at fine 0, 128 and 255, and every other point by 0.05% or less, which is about the resolution of the stepped table.

## Stepping residue that remains

The band steps keep a smaller error of their own. Band 28 at fine 128 gave 5.1283 GHz in the stepped deck and 5.1259 GHz in the earlier snaking deck, against 5.1315 GHz settled. The residue depends on how many band bits change into a step, so adjacent bands alternate by about 0.1%, and `band_step_max_pct`, which takes the largest step, carries it. At tt the step from band 27 to 28 at fine 128, the largest, is 3.07% in the stepped deck and 3.22% in the snaking deck, and 3.12% between decks that each started at one of the two bands. A longer settling time after every band change would remove most of it, at a cost of about 10 ns of simulated time in the band deck for every 0.1 ns added to a step.
