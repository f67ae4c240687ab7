# delvtrand lowers the threshold

The first cut of the `dvt` parameter put `delvtrand = +dvt/2` on the device that should conduct less, on the reading that a positive value raises the threshold. A short op run at tt with `dvt = 10 mV` on each block in turn moved every output the wrong way: the CTLE by -12.0 mV, the summer by -10.3 mV, and the DT and IIR taps by -3.2 and -3.4 mV.

In the kit's BSIM-CMG model a positive `delvtrand` lowers the threshold of an NMOS device, so the signs were swapped in all four blocks. The same run then gave +12.0, +10.3, +3.2 and +3.3 mV. A per-seed table that draws `delvtrand` for other blocks must follow the same sign.
