# Fast-charge target sags at fast and hot

At ff, 0.665 V and 125 C the coupling-capacitor charge testbench (`bench/blocks/frontend_charge.sp`) never brings the pad common mode within 5 mV of the `vcm` target, so its `settle` measure fails and the run stops. The error is flat from 60 us to 80 us under `chg`, at -10.2 mV with rscale and cscale at 0.8 (`ff_hot_lv`) and -20.3 mV at 1.2 (`ff_rc_high`). At the two slow crossings the pads settle in 17.1 us and 24.0 us and end 1.7 mV and 2.8 mV above the target. These are the `frontend_charge` runs in `doc/runs/crossed/`.

The operating point in `bench/crossed/charge_op.sp` shows where the error comes from. With `chg` high the charge target `vtgt` sits 15.3 mV (`ff_hot_lv`) and 24.6 mV (`ff_rc_high`) below the value of `vcm` with `chg` low, while it is within 0.01 mV at the slow crossings. The OTA holds `vcm` 4.4 to 5.2 mV above `vtgt`, and the pads follow `vcm`. The sag grows by 1.6 times from rscale 0.8 to 1.2 at the same devices, supply and temperature, as a loss of the 20 uA replica current across the 8.2 kOhm degeneration resistor of the target would. Where that current goes when `chg` rises was not traced.

No fix is made here. The locked corners do not pair the fast process with 125 C, so neither the lane nor the locked runs meet this case. When `chg` is released, the pads still carry the error and must settle to `vcm` through the termination.
