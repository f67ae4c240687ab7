# Frequency testbench clocks rounded to 1 ps

## What was seen

With fine windows of 384 cycles, `tb_freq_acq` ended the case of 3.6% band steps at -200 ppm on fine 152, 1619 ppm above the target, against a bound of one count and one fine step (1536 ppm). The same case ended on fine 148 with no code delay, and on fine 152 with delays of 4 and 12 cycles, so the result moved with the phase between the clocks.

## Cause

Both clocks toggled every `#(half_period)`, which the 1 ps precision of the testbenches rounds. A recovered half period of about 1 ns is then off by up to 0.05%, and the 200 ppm offset of the reference half period (2.0004 ns) was lost. The VCO model could not hold a frequency finer than about 0.1%, which the 1024-cycle windows had not resolved.

## Fix

Each clock edge is placed from the exact time of the edge before, so the rounding makes at most 0.5 ps of jitter and no frequency error. Every case now ends within the bound at every code delay tried.
