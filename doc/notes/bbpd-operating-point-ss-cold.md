# No operating point at ss_cold

## What was seen

The phase detector testbench converged at tt and ff_cold but stopped at ss_cold before the first time point. Gmin stepping, source stepping and the transient operating point all failed, and ngspice blamed node `vbc`, which is only the bias stand-in. The phase detector alone failed the same way. The static charge pump deck failed too when it started from scratch at 0.3 V on `iprop`, although it has no latch, and with `.option rshunt=1e9` ngspice named a singular matrix at the thermal node of a current source (`nbase#t`).

## Cause

The DC solver does not find a solution at -40 C on the slow models. The singular thermal node points at the self-heating network of the device model rather than at the circuits, and the bistable latches of the flops in `bbpd` and `demux` make the start harder still. The exact mechanism was not established.

## Fix

The testbenches skip the operating point and start the transient with `uic`, so every node begins at 0 V. The clocks start in the state that a running four-phase clock has 300 ps before a ck0 rise (ck180 and ck270 high), so no flop starts with both transmission gates half on. Measurement windows begin after 1.3 ns, when the pipelines have been flushed, and the static charge pump deck reads its currents after 300 ps of settling. With `.option rshunt=1e9` the charge pump deck did converge, but only after a singular-matrix warning that `bench/ngrun` treats as an abort, so the decks use `uic` instead. A lane deck that includes these blocks at ss_cold may need the same start.

## Later

Once every flop got a defined state from `en`, the phase detector and demux testbenches dropped `uic`. They hold `en` low until 150 ps and give every node 1 Gohm to ground (`rshunt`), and they solve an operating point. The demux testbench passed this way at ss_cold with 0 errors, and the phase detector testbench at tt. Without `rshunt` the demux testbench still found no operating point at ss_cold.
