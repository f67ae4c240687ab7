# Sign of delvtrand on the slicer pair

The first cut put `delvtrand={dvt/2}` on `Nin_p` and `{-dvt/2}` on `Nin_n`, expecting a positive `delvtrand` to raise the threshold of an NMOS and so raise the trip point of `in_p - in_n`. In the slicer bench at tt, seed alder (dvt = +4.32 mV) settled at trim code +3 with its trip point 1.4 mV above zero, so the untrimmed trip point was about -4.6 mV. The offset had come out with the opposite sign.

In this kit's model a positive `delvtrand` on `Nin_p` lowers the trip point. The signs on the pair are now swapped in `slicer` and `err_slicer`, and alder settles at code -2 with its trip point 0.4 mV above zero, as a +4.3 mV offset should. The slicer bench now prints `trip_per_dvt` at every corner (+1.0 at ss_hot), and the error slicer's block testbench moved its code-0 threshold from -0.33 to +9.68 mV for a +10 mV `dvt` at tt.
