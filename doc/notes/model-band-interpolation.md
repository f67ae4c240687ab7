# Lane codes off frequency from the model's band table

## What was seen

The first lane run at tt on the codes of the closed loop (schematic, `build/try/lane_tt`, band 18, fine 134, seed alder) compared 136 bits with no error, but every one of the 35 votes in the compared window was down and the eye centre sat 0.145 UI from the sampling instant. The eye was 104.5 mVppd, and the model's 169.9 mVppd at the same codes put `eye_model_error_pct` at 62.6%. The ck0 phase against the data held within about 0.05 UI in the acquisition gear of the preamble, then drifted by 0.3 UI over the 140 bits after the gear change, so the ring ran about 0.2% fast with every vote pushing it down.

## Cause

The clock deck measures the fine curve at band 16 and bands 0, 8, 24 and 31 at fine 128 only. Between those bands the model interpolates the period linearly in the band code. A deck of the same clock path held at band 18 gave 4.0137 GHz at fine 134 and 3.9967 GHz at fine 127, where the table gave 4.000 GHz at fine 134. The interpolated band was off by 0.35%, while the tracking gear corrects only about 0.1%. The model bench's rows do not see it, because in the model the table is the ring. The lane, whose fine code is held, does.

## Fix

In the lane bench's closed loop, the band that the logic chose is measured at its fine code and 24 codes either side (`bench/model/band.sp`, each code from t = 0 as in the lane, because the fine DAC takes over 2 ns to settle within 0.1% after a code step). The points are added to the table, and the logic runs again from reset. If it then chooses a band not yet measured, that band is measured too, up to three passes. At tt the second pass chose fine 128, where the transistor lane voted 22 up and 12 down, its eye centre sat 0.025 UI from the sampling instant, and the eye was 154.3 mVppd against the model's 169.2 mVppd (9.7%). At ss_cold the first pass chose band 26 and the second band 27, which the third pass kept.
