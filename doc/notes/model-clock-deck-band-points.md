# Clock deck band points taken while the fine DAC recovered

## What was seen

A one-off run of the band deck over all 32 bands at fine 0, 128 and 255 at tt (399.8 CPU s) gave band 0 at fine 128 as 2.834 GHz and band 8 as 3.247 GHz. The clock deck, whose points the model had used as its band table, gave 3.043 and 3.424 GHz, 7.4% and 5.5% high. Its band 16 at fine 255 was 1.6% below the band deck's, while bands 24 and 31 agreed within 0.1%. The same run matched the vco bench's nearest band (19, 4.0387 against 4.0389 GHz) and its top point (band 31 at fine 255, 5.8854 against 5.8859 GHz).

## Cause

The clock deck steps the fine code from 255 to 128 at 8.4 ns, then measures bands 0 and 8 within the next 3 ns. A fine code step disturbs the fine DAC's bias for several nanoseconds, so those bands ran at a fine current that had not settled. Its fine points of band 16 follow code steps 1.5 ns apart for the same reason. The model interpolated every band below 16 from the two bad points, which at ff_cold, where the lane locks in band 5, put the ring several percent from where the model had it.

## Fix

The band table now comes from its own deck, `bench/model/band.sp` through `bench/model/band_table.sh`, with one transient a fine code and only the band stepping inside it. The clock deck's band points are no longer read by the model.
