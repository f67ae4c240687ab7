# Comparisons in the testbench control loops

In ngspice control scripts, `<` and `>` on a `let` line are taken as input and output redirection, so `let dv = dsamp > vhalf` writes to a file named `vhalf` and leaves `dv` undefined. The first run of the select-latch bench counted every bit as wrong although the waveform was correct.

The benches use `gt`, `lt`, `eq` and `ne` in every comparison. Loop state is created in the `const` plot before the first analysis, so that it survives each transient.
