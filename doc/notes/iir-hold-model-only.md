# IIR hold honoured by the model only

`offset_cal` raises `iir_hold_o` through calibration and trims every slicer at IIR weights 0, +63 and -63. The model held the IIR filter at its mid level whenever `iir_hold_o` was high, but `iir_tap` had no hold port. On transistors the pass at -63 was positive feedback of about 75 mV at the summer, beyond the plus or minus 62 mV trim range, so every trim would saturate. The closed loop on the model passed because the model assumed a hold that the circuit did not have.

## Cause

The model took the hold as given. Nothing tied its behaviour to the netlist, so a model-only feature could pass every closed-loop case.

## Fix

`iir_tap` has a port `hold` and `rx_lane` a port `iir_hold` that drives it (`doc/notes/iir-tap-hold.md`). The model reads the netlist at run time and honours the hold only when `iir_tap` has the port, `rx_lane` has `iir_hold`, and every instance of `iir_tap` in `rx_lane` takes `iir_hold` at the position of `hold`. The reader drops `$` and `;` comments and joins continuation cards across comment and blank lines, as ngspice does, so a comment cannot pass for a port. The unit cases in `model/tests/netlist_test.cpp` cover a tap with its hold tied to `vss`, ports named only in comments, a card split by comment lines and a cell defined in two files. The closed-loop bench runs calibration on a copy of the netlist without the port, where the hold is off and a trim saturates.
