# Operating point of the vco decks with en high

## What was seen

To cut the 1 ns lead of every vco deck (see the note on ring start-up in the first step of a vco deck), the decks were tried with `en` held high from the operating point and a 20 ps pulse of 20 uA out of `ph0` to set the ring going. At tt the operating point put `vring` at 0.4345 V against 0.4446 V running (band 28 at fine 128), and band 0 at fine 0 ran within 0.02% of its settled frequency from 0.7 ns, so a lead of 0.6 ns would have done (4 to 6 ns decks at tt that were not recorded). At ff_cold the band deck at fine 128 found its operating point only in source stepping, after dynamic and true gmin stepping had both failed on singular matrices. At ss_hot the far deck (-40 C, 0.665 V, band 29 at fine 0) found none at all: gmin and source stepping failed, and the transient stopped with "timestep too small" at node `iprop` (`doc/runs/vco_ss_hot_en_high.txt`, commit 757f376).

## Cause

With `en` high the ring has no static state, so the operating point is its metastable point, where every stage sits in its high-gain region. Newton and the stepping methods do not reach it reliably over the corners.

## Fix

The decks start from the held ring again, with `en` rising from 50 to 70 ps and the first step 1 ns in. The bench keeps no start that depends on a metastable operating point.
