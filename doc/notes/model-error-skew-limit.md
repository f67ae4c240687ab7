# Closed loop stops at a large error-clock skew

While circuit faults were tried on the model's parameters, `link_loop` stopped at once with `a response was added behind the node's read time` when `ck_err_skew_ps` in `figures.txt` was set to 29 ps or more. At 28 ps it ran. The parameters were those of the model bench at tt (clock-to-d rise delay 28.4 ps, measured skew 3.4 ps).

## Cause

In the closed loop, `data_sample` reads the summer at the data instant, at the two compare instants and at the error instant (`ck0` plus the skew) before the even decision is fed back. The DT and IIR taps then add their responses from `ck0` plus the clock-to-d delay. A skew larger than that delay has already moved the node's read time past the start of the new responses, and the superposer refuses them. The open-loop `Link::run` reads the error sample after the feedback when the skew is positive, so it has no such limit.

## Fix

None was needed for the design, because `clock.sp` measures 3.4 ps of skew at tt. The limit stands: the closed loop needs the error skew, and the 7.03-sigma compare offset (8.8 ps), below the clock-to-d rise delay. A skew beyond it stops the bench with the message above, so it cannot pass unnoticed.
