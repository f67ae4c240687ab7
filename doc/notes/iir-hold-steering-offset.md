# Steering-pair offset in the IIR hold

The first hold of `iir_tap` pulled both steering gates (`gp`, `gn`) high. In operation the steering pair (`Nfstp`, `Nfstn`) switches fully, so its offset hardly matters, but in hold it is a balanced linear pair. Its threshold offset then splits the 40 uA filter tail unevenly and sets the held state of the filter. Calibration takes that state into the full-weight trims and carries it into operation, where it is absent.

The slicer bench at tt, with a 30 mV steering offset on the tap and seed cedar's offsets elsewhere, gave a held tap offset of 21.67 mV against 5.91 mV with none, so the trims at full weight would be about 16 mV off. Every existing row of the bench still passed, because each of them compares held states only.

## Cause

The hold balanced the filter through the steering pair itself, so the pair's own mismatch decided the held differential. The mismatch table has one offset per tap, on the Gm pair, so no seeded run could show it.

## Fix

An 8-fin PMOS (`Nhsh`, gate `holdb`) shorts `f_p` to `f_n` in hold, and both gates stay high so the common mode stays where it was. `iir_tap` takes the steering offset as `dvs`. The slicer bench calibrates with a fixed +30 mV steering offset (3 sigma of 10 mV), solves the held operating points again at 0 and -30 mV, and the row `iir_hold_steering` holds the change of the held offset to 2 mV. With the short it is 1.62 to 1.89 mV over the four corners (`doc/runs/slicer_CORNER.txt`, schematic). See `iir-tap-hold.md` for the figures.
