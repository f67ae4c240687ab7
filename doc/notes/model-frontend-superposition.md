# Front-end step overstated the eye

## What was seen

The first open-loop model run took the front end as the response to one small step (0 to +1 level, 800 mVppd source) and superposed it for every bit. With the codes of `bench/lane/codes_tt.txt` it gave 175 mVppd against the lane's 169 mVppd, but with both taps at zero it gave 177 mVppd against the lane's 137 mVppd, so the taps seemed to do nothing. A PRBS7 deck of the same front end showed the cause directly. Superposed steps differed from the simulated summer output by 19 mV rms and 55 mV at worst, the simulated edges came about 12 ps later, and the best opening over the same bits was 153 mVppd simulated against 180 mVppd superposed.

## Cause

A full transition swings the CTLE and summer twice as far as the unit step, and the stages slow down on it, so the small-signal step is faster and cleaner than the lane's real edges.

## Fix

The front-end deck drives 80 bits of PRBS31 through the channel, and the model fits a 32-cursor pulse response at every 1 ps phase by least squares. The fitted pulse holds the average large-signal response, and PRBS31 keeps the fit apart from the PRBS7 bits it is compared on. In the recorded run the model then gave 166.4 and 157.5 mVppd against the lane's 169.1 and 136.7 mVppd. The fit residual (4.4 mV rms on the 18 dB channel at tt) is the pattern-dependent part that remains, and most likely why the case with both taps at zero agrees to 15% only.
