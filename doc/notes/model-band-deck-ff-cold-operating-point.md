# Band deck of the lane bench at ff_cold

## What was seen

The first lane run at ff_cold on the tail-free `clkbuf` stopped before its transistor deck, with "the band deck failed" (`doc/runs/lane_ff_cold_band_check.txt`, commit f24fa1d). The band deck measures the band that the logic chose around its fine code. Its operating point met dynamic and true gmin stepping that both failed, and source stepping then completed, so the transient ran and printed every frequency. The check in `bench/model/model.sh` rejected any log with a failed stepping.

## Cause

The deck holds the ring, `idac` and `clkbuf` alone. The failure came with the new first stage of `clkbuf`, an NMOS pair with cross-coupled PMOS loads, which is regenerative, and the same deck had reached its operating point by gmin stepping with the earlier stage. Why gmin stepping fails there at ff_cold was not traced further. From the operating point that source stepping reaches, the ring starts and the deck prints every frequency.

## Fix

The band deck accepts an operating point that source stepping completes after gmin stepping fails, and still fails on an aborted run, a collapsed step, a singular matrix that no completed stepping follows, or a missing figure (commit 720e2de). The lane at ff_cold then ran through with no error in 136 bits.
