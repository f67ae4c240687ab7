# Forcing the divider's counter at ff_cold

## What was seen

The first version of the `en` hold in clkdiv changed the slave keeper (a clocked inverter) of each flop so that it pulled its node high while `en` was low, giving `qa` = `qbn` = 0. With `ck0` and `en` low, clkdiv alone (schematic, ff_cold) lost its operating point with NaN on every node, in source stepping, gmin stepping and the transient operating point alike. A DC sweep of `vdd` from 0 to 0.735 V through the same circuit was smooth. Forcing either counter flop alone converged, and forcing both did not, while the unmodified divider converged and settled at `qa` = `qbn` = 1.

## Cause

Not established. The DC path exists and is smooth, so the failure is in the solver's steps with the kit's models at -40 C, as in the note on the phase detector at ss_cold.

## Fix

The two counter flops now force their outputs instead: `qa` and `qbn` are each a NAND of the slave node and `en` (2-fin series NMOS, 1-fin PMOS on `en`), which gives `qa` = `qbn` = 1, the state the unmodified divider found. The toggle and retiming flops keep the keeper change, and every master keeper is a NAND with `en`. This version converged alone at all four corners and in the lane.
