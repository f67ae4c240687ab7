# Characterisation rejected an operating point that source stepping found

On a channel trace that the project does not ship, at ff_cold, the front-end deck (`bench/model/frontend.sp`) printed "singular matrix: check node vbc" at the first Newton step, then completed source stepping and ran its transient. The characterisation stopped the bench, because it counted a singular step as resolved only when gmin stepping completed after it, and this deck skips gmin stepping (`gminsteps=0`).

Cause: `vbc` reaches only gates (`Ntl` in `bias`, and the mirrors of `cp`, `idac` and `vco` where those are present) and, through `Rfc` (20 kohm), `iref`. The only DC path of `iref` is the diode-connected `Nref`. At the first Newton step every node starts at 0 V, so `Nref` is off and the pair `iref` and `vbc` reaches ground through the 1 Gohm of `rshunt` alone, about 2 nS against the 50 uS of `Rfc` between them, which the solver can take for a singular pivot.

A resistor from `vbc` to ground that removes that small pivot must be within a decade or two of `Rfc`, and at 0.34 V even 200 kohm takes 1.7 uA of the 20 uA reference, which moves `bias_vbc` (4.67 uA a fin at tt against 4.5 uA) out of its row. A resistor large enough to leave the mirror alone (100 Mohm, 0.02%) leaves the pair near floating. A circuit path is therefore not sound, and `bias` is unchanged.

Fix: a singular step, or a failed gmin stepping, is resolved by a gmin or source stepping that completes after it and before the analysis writes its results, the rule of the lane bench. The check is `bench/model/log_check.sh`, and `tests/log_check.sh` runs it on the log shapes of `tests/cases/characterize/` (`make log-check`, part of `make test`). The log of this case is `good_singular_source.log`, which the former rule rejected.
