# Set-up sweep that never moved

The first set-up deck of the dfe bench put the input step in a PWL source at `{tin}` and moved it with `alterparam tin = ...` and `reset` before each transient. In a try run of the bench at tt (schematic, not recorded), every one of the 60 runs gave the same clock-to-rz delay, 16.45 ps, to within 0.01 ps, and the sweep reported a set-up time of -20 ps, the end of its range.

ngspice 45 does not evaluate a PWL source's time points again after `alterparam` and `reset`, so the step stayed at its first time in every run.

The step is now a PULSE source whose delay the control block sets with `alter @vip[pulse] = [...]`, as the summer bench does for its ramp. The delay then moved from 16.45 ps with the step 30 ps ahead of the edge to 19.08 ps with the step at the edge, and the set-up time came out at 1 ps at tt, as in the record `doc/runs/dfe_tt.txt` (commit 1cab9e2, schematic).

A second fault hid behind the first. The flag that said whether a run decided the new value was a vector made after the transient, so `destroy all` removed it before the loop read it, and the loop always took the branch for a miss. The flag is now an ngspice variable (`set ok_s`), which `destroy all` keeps.
