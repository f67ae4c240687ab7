# Error slicer bench stopped on the IIR tap's new port

The error slicer bench was written beside the IIR tap's hold port, and its common-mode deck kept the old instance line of `iir_tap`. Once both landed, ngspice stopped the deck at every corner with "Too few parameters for subcircuit type iir_tap", and the first CI run of the merged tree gave no value for `err_thr_full_scale` and `err_thr_settle`.

The instance line now ties `hold` low, as every other bench does where no logic drives it. The bench then ran at tt with the same figures as before the port (207.28 mV full scale, 3.285 mV a code, 3.21 ns settling), and the records `doc/runs/err_slicer_CORNER.txt` were run again on the fixed tree.
