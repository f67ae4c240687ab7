# Link model

The model is a bit-by-bit C++17 link simulator around the Verilated `rx_ctrl`. It is not built yet. This page holds the rules it must keep when it is written.

It steps the sampling instants of the VCO, evaluates the received waveform by superposing the front end's simulated step response, adds the tap responses, applies the lane's slicer offsets and the stated noise and jitter, and clocks the logic every 16 UI. It starts at supply-good, with the pad common mode settling at the coupling network's time constant.

Its parameters come from simulations of the same corner in the same bench run:

| Parameter | Source |
|---|---|
| Front-end step response | Lane netlist, pads to summer output |
| DT tap step | Summer and taps in the lane netlist |
| IIR tap pulse response | Against time for every tau code, until the remaining sum is below 1% of the total, evaluated at both data and edge sampling instants |
| Slicer trip points | Measured in the lane netlist with the cal switches on, with the same per-seed mismatch table |
| Error slicer skew | The measured skew between `ck0` and `ck_err` in the lane |
| Band table | One transient stepping the band code |
| CP step | In each gear |

It prints lock time, frequency-offset hold, jitter tolerance, an estimated margin at 1e-12 BER with the noise and jitter it assumes, and the codes and gear times that the logic found, which the transistor lane then uses. A rate from the model is an estimate, and is always given with the noise and jitter behind it.
