# Eye after re-sizing below its 0.15 fF value on retrained codes

After `dfe_sel` was re-sized for the doubled feedback wire loads, the lane's eye on the codes that each run trained for itself was lower than with the single load: 154.7 against 157.9 mVppd and 0.862 against 0.883 UI at tt, 139.7 against 140.4 mVppd at ss_hot, and 182.4 against 186.8 mVppd and 0.804 against 0.827 UI at ss_cold (records `lane_CORNER_before_wire1.txt` on commit 130b493 and `lane_CORNER.txt` on d2deeef, 136 bits each, no error).

The closed loop had not trained the same codes. At tt it chose DT +12 and IIR +2 against DT +8 and IIR +9, at ss_hot DT +15 and IIR +2 against DT +11 and IIR +11, and at ss_cold IIR tau code 9 against 1. The search picks the tallest eye of the model, which differs from the lane's by 2 to 8%, so two runs whose parameters differ slightly can land on codes whose lane eyes differ by a few millivolts.

To part the circuit from the training, the lane ran again on the codes that the single-load run had trained (`LANE_CODES`), with the doubled load before and after re-sizing.

| Corner | 0.15 fF | 0.30 fF, before re-sizing | 0.30 fF, re-sized |
|---|---|---|---|
| tt | 157.94 mVppd, 0.883 UI | 157.72 mVppd, 0.885 UI | 157.87 mVppd, 0.879 UI |
| ss_hot | 140.42 mVppd, 0.842 UI | not run | 140.36 mVppd, 0.841 UI |
| ss_cold | 186.82 mVppd, 0.827 UI | 186.65 mVppd, 0.831 UI | 186.72 mVppd, 0.826 UI |

On the same codes the re-sized lane is within 0.1 mVppd and 0.004 UI of the single load at every corner, with no error in 136 bits. That is below what the lane resolves, since halving its 3 ps time step moved the eye by 1.3% and 0.03 UI (README, lane section). The eye lost on retrained codes is therefore the training's spread, and no size in the feedback path can be shown to win it back. The rows `eye_height` and `eye_width` hold with wide margin at both slow corners.
