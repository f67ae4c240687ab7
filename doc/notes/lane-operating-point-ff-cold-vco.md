# Lane operating point at ff_cold with the present VCO

## What was seen

The lane deck (schematic, codes_tt, the lane bench's options with `gminsteps=0`) finds no operating point at ff_cold. Source stepping fails, and the transient operating point then stops with "Timestep too small; initial timepoint: trouble with node iref". The same deck converges at tt in source stepping.

| Variant of the lane deck at ff_cold | Operating point |
|---|---|
| Netlist of commit 5d47d99 | fails |
| Commit 5d47d99 with 1.5 to 4 fF on the clkbuf dummy outputs | fails |
| Commit 7906bbc with the VCO hold devices (`Nmp*`, `Npmp*`) in rvt | fails |
| Commit 7906bbc with the VCO of commit c601340 (lvt ring, before the slvt ring and stacked mirrors) | converges |
| Commit 8c477aa | fails |
| Commit 8c477aa with every slvt ring device in lvt | converges |
| Commit 8c477aa with the cross-coupled pairs (`Nx*`, `Npx*`) in lvt | converges |
| Commit 8c477aa with the series devices (`Nms*`, `Npms*`) in lvt | converges |
| Commit 8c477aa with the inverting devices (`Nm0` to `Nm7`, `Npm0` to `Npm7`) in lvt | fails |
| Commit 8c477aa without the rvt base current branch (`Nptat`, `Nptat2`) | fails |

The clock path alone (bias, vco, idac, cp and clkbuf, as in the model's clock deck) converges at ff_cold in source stepping with the present VCO, so the failure needs the rest of the lane as well.

## Cause

Not established. The table points at the slvt ring: either the cross-coupled pairs or the series devices in lvt let source stepping converge at ff_cold, while the inverting devices in lvt do not. The note on the slvt hold devices found the same symptom at tt, which lvt hold devices fixed there. Each of these changes moves the ring frequency, so none was made, and a flavour change would need the VCO bench and the band table again at every corner.

## Fix

The same failure was then found at ss_cold. The ring's hold devices are now `slvt`, which leaves the ring's frequency where it was, and the whole lane's operating point converges in source stepping at all four corners (see the note on the slvt hold devices, review row L1). The lane bench at ff_cold now gets past its operating point and stops later in its transient, at 2.302 ns (`doc/attempts/lane_ff_cold_step.md`, pending `lane_ff_cold_step`).
