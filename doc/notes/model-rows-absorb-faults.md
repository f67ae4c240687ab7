# Circuit faults that the model's rows absorb

A planted circuit fault must fail a row of the model bench without stopping it. Before one was chosen, likely circuit faults were tried as edits of one figure or response in the parameters of the model bench at tt (`build/try/clean_tt`, schematic), each followed by one `link_loop` run. Every run below locked on both channels within 134 us, held 400 ppm of either sign and had no error after lock.

| Edit of the parameters | Stands for | margin_1e12_mv |
|---|---|---|
| none | clean | 71.4 |
| Both tracking steps at a tenth, and at a hundredth | Tracking gear's step devices cut or miswired | 72.5, 71.3 |
| Tracking up step equal to the acquisition step | An acquisition step device wired to the tracking gear on the up side | 70.4 |
| Acquisition steps five times larger | Acquisition gear oversized | 71.0 |
| DT response inverted, and every IIR response inverted | Tap output pair crossed | 65.2, 70.3 |
| Front end on both channels from a CTLE with `Cdeg` at 7.5 fF | Degeneration capacitor a decade low | 60.3 |
| Front-end responses scaled by 0.2, and by 0.1 | Front-end gain lost | 8.0, 0.2 |
| Clock-to-d delays of 80, 100 and 120 ps | Slow select latch | 71.7, 62.1, 24.3 |
| Falling clock-to-d delay of 150 ps, rising as measured | One side of the latch slow | 27.1 |

Transistor runs of `decision.sp` gave no realistic latch fault near 120 ps: with the keepers of `dfe_sel` four and six times stronger the delays rose to 34 and 38 ps, and a slicer tail of one fin gave 41 ps.

## Cause

The logic adapts around each of these faults. The integral path of `cdr_int` holds the frequency with almost any proportional step, the sign-sign LMS and the share search choose tap signs and weights for whatever responses the taps give, and offset calibration cancels the rest. The lock-time rows cannot fail without stopping the bench either, because `link_loop` ends a bring-up at 200 us and stops with an error when no lock came, and a stopped bench catches no fault.

## Fix

The planted fault (`tests/faults/ctle_drains_crossed.patch`) crosses the drains of the CTLE input pair, so the front end inverts the data. Lock and adaptation work on either polarity, so the lane locks at the same time, but every decision is the complement of the bit sent, and `ppm_hold` falls to 0 because no offset is held without error. Clock-to-d delays of 140 ps and more also fail `ppm_hold` (0 ppm) while the lane locks, but no plausible single fault of `dfe_sel` or the slicer comes near that delay.
