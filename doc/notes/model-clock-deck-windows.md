# Clock deck windows ran into the next state

## What was seen

The clock deck was cut to the six states that the model reads (the charge-pump steps in each gear and the `ck_err` skew), because the band table comes from its own deck. The first cut deck, with the same 1.5 ns states and the same three-period windows from 0.7 ns into each state, gave other charge-pump steps than the 24.6 ns deck, by 2 to 9% at tt and by up to 35% at ss_cold. The tracking step up at ss_cold came to 3.48 MHz against 5.38 MHz. The `ck_err` skew moved by 0.04 ps or less.

Both decks were run again at tt and ss_cold with `ck0` written out, and every period was taken from it. Inside each state the ring settles about 0.55 ns after a code change at tt and about 0.8 ns after it at ss_cold. From there to the end of the state the period holds within 0.05 MHz, and the settled frequency of a state in the old deck and in the cut deck agrees within 0.7 MHz, whatever came before the state.

## Cause

A window starts at the first `ck0` rise after 0.7 ns and spans three periods, so it can end 0.7 ns plus four periods into the state. That is 1.75 ns at tt and 2.0 ns at ss_cold, past the end of a 1.5 ns state, so the windows took in part of the next state. How much they took in depended on the ring's phase at each state change, which any change earlier in the deck moved. At ss_cold the printed acquisition step up was 12.5 MHz where the settled frequencies differ by 32.1 MHz.

## Fix

The deck now runs band 16 at fine 128 from the operating point, with a 2.8 ns first state for the ring's start-up and 2 ns for every later state, and it stops at 13.2 ns instead of 24.6 ns. Each window starts 0.7 ns into its state and spans two periods, so it ends inside the state at any ring frequency above 2.3 GHz. The deck prints the time that each window leaves before the next state (`state_spare_ps_N`), and the characterisation stops when a state printed no frequency or a window ran into the next state (`clock_window_failure` in `bench/model/log_check.sh`, tested by `make log-check`). The skew is taken on three `ck_err` edges from 0.7 ns into the last state, at band 16 and fine 128 in the tracking gear with no vote, as before.

## Result

One-off deck runs at 3 ps on the schematic (not recorded), the old deck's settled values read from its written `ck0`:

| Figure | tt, old deck as printed | tt, old deck settled | tt, new deck | ss_cold, old deck as printed | ss_cold, old deck settled | ss_cold, new deck |
|---|---|---|---|---|---|---|
| Acquisition gear, no vote (GHz) | 3.78965 | 3.7896 | 3.78918 | 3.00496 | 2.99479 | 2.99477 |
| Acquisition gear, up0 (GHz) | 3.82975 | 3.8310 | 3.83068 | 3.01747 | 3.02690 | 3.02682 |
| Acquisition gear, dn0 (GHz) | 3.75136 | 3.7458 | 3.74570 | 2.97413 | 2.96149 | 2.96129 |
| Tracking gear, up0 (GHz) | 3.79718 | 3.7974 | 3.79739 | 2.99817 | 3.00116 | 3.00107 |
| Tracking gear, dn0 (GHz) | 3.77639 | 3.7756 | 3.77572 | 2.98713 | 2.98440 | 2.98432 |
| Tracking gear, no vote (GHz) | 3.78673 | 3.7868 | 3.78673 | 2.99279 | 2.99270 | 2.99276 |
| `cp_acquisition_up_hz` (MHz) | 40.10 | | 41.50 | 12.51 | | 32.05 |
| `cp_acquisition_down_hz` (MHz) | -38.29 | | -43.48 | -30.83 | | -33.48 |
| `cp_tracking_up_hz` (MHz) | 10.45 | | 10.66 | 5.38 | | 8.31 |
| `cp_tracking_down_hz` (MHz) | -10.34 | | -11.01 | -5.66 | | -8.44 |
| `ck_err_skew_ps` | -1.210 | | -1.243 | -1.678 | | -1.667 |

Every state of the new deck is within 0.5 MHz of the old deck's settled frequency, and the skew within 0.04 ps of the old deck's. The charge-pump steps that the model reads are therefore not the same as before. The old figures were wrong by up to 20 MHz at ss_cold, and the new ones are the settled steps. The deck took 81.8 and 71.4 CPU s at tt and ss_cold against 134.8 and 169.6 CPU s for the old deck, run two at a time on the same loaded machine.

The lane bench with the cut deck at 3 ps met every lane row at the four corners: `doc/runs/lane_tt_clockdeck.txt` (commit 7f9cf48) and `doc/runs/lane_CORNER_step3p.txt` at ss_hot, ss_cold and ff_cold (commit 2920701), schematic. Their eye heights were 155.7, 140.8, 182.0 and 161.6 mVppd against 157.2, 139.5, 185.1 and 160.1 mVppd in the records of commit d97c8f1, with 0 errors in 136 bits, model agreement within 0.4 to 8.0% and the `ck_err` skew of the model within 0.08 to 0.49 ps of the lane's. The trained tap codes moved (DT 13, 16, 6, 7 and IIR 2, 2, 1, 8 against 13, 15, 7, 13 and 2, 2, 1, 2), because the model's charge-pump steps changed and the logic merged since commit d97c8f1 changed too, and these runs do not separate the two.
