# Ring frequency of the dfe bench at the lane's codes

## What was seen

The dfe bench runs its ring at codes from `bench/dfe/clock_codes.txt`, which had been the codes that the lane trained before the clock repair. Moved to the codes of the present lane records (commit 411eb9f), the bench missed `dfe_tap_margin` at ss_hot with 58.78 ps against 59 (`doc/runs/dfe_ss_hot_lane_codes.txt`). The tap's settling to 98% was 63.66 ps as before. The bench's ring ran at 4.013 to 4.016 GHz at every corner (`dfe_half_period_ps` 124.49 to 124.61), and ck180 came 1.13 ps early against half a period at ss_hot, so the half-rate budget from the ck0 edge to the ck180 edge was 123.45 ps. At the older codes the ring had run at 3.966 GHz at ss_hot, and the budget was 124.93 ps.

## Cause

The bench holds the charge pump idle, so nothing locks its ring to the data rate, and its ring does not carry exactly the lane's loads. The lane at those codes runs at 4 GHz with balanced votes, while the bench's ring runs 0.3 to 0.4% fast. Neither set of codes puts the bench at the frequency of a locked lane, and the margin moves by about 1.5 ps between them.

## Fix

The bench takes the lane's trained band with the fine code at which its own ring runs at 4 GHz, which is what the lane's clock path delivers at lock. The fine codes were set from the slope of `dfe_half_period_ps` against the fine code between the two runs at ss_hot and at ss_cold, whose band did not change, and from a slope estimated for tt and ff_cold, whose band did. The records on commit 26c6bad ran at half periods of 125.13, 124.97, 124.97 and 125.40 ps at tt, ss_hot, ss_cold and ff_cold, and held margins to 98% of 78.88, 59.18, 72.45 and 89.81 ps. The 1.13 ps that ck180 comes early in this bench against half a period is larger than the lane shows (`quad_error_ps` 0.91 ps at ss_hot in `doc/runs/lane_ss_hot.txt`) and is left in the margin.
