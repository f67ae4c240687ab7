# Slow creep of the IIR response at ss_hot

## What was seen

The first lane run at ss_hot on the model's codes (schematic, `build/try/lane_ss_hot`) compared 136 bits with no error, but the open-loop model that compares its eye stopped with "the response leaves more than 1% of its sum beyond its record" at tau code 1. The IIR records of the taps deck then lasted 0.5 ns plus six nominal time constants scaled by the corner's RC, which is 1.5 ns at the short codes. The closed loop had run on the same records, because `link_loop` does not check them.

## Cause

At ss_hot the IIR tap's response does not end with its RC. At tau code 0 it reached -62.3 mV 0.6 ns after the d edge and then kept falling by about 0.5 mV every 100 ps, to -64.9 mV at 1.3 ns, where the record ended. That slow part is a few percent of the 141 mV swing, so less than 1% of the sum was never reached inside the record. Which node sets this slow part was not established.

## Fix

Every IIR record now lasts 2.5 ns longer. With the longer records at ss_hot every tau code settles within 1% inside its record (20 cursors at code 0, 45 at code 15), and the model's eye at the lane's codes is 141.4 mVppd against the lane's 140.3 mVppd. The taps deck took 86 CPU s at ss_hot on a loaded machine, against 57 s with the shorter records. The model now carries the slow part as ISI at every code, so the logic's share search sees it too.
