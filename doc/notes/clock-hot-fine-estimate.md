# Fine code of the clock bench at ff_hot

## What was seen

`make clock-hot` runs the clock bench at ff, 0.735 V and 125 C, a corner the lane has not trained at, so its codes in `bench/clock/codes.txt` are an estimate. The estimate kept the lane's ff_cold band and raised the fine code by 63, from 137 to 200. The 63 codes were the distance between the ff_cold lock code (121.2) and the hold code of the least-room case (184.6) in `doc/runs/vco_ff_cold.txt`.

## Cause

That record prints only the drift case with the least room, and neither its lock code nor its case, so 184.6 less 121.2 is not the drift of a lock taken at -40 C and carried to 125 C at 0.735 V. At ff the ring runs faster hot, so such a lock needs a lower fine code at 125 C, not a higher one. The vco bench at ff_cold on commit 7e07ddb (schematic, a run that was not recorded) puts 4 GHz in band 5 at fine 134.1 in its band deck at -40 C and at fine 102.2 in its deck at 125 C, both at 0.735 V. By that 125 C table the old codes (band 4, fine 200) would have run the ring at about 4.20 GHz.

## Fix

The ff_hot line keeps band 5, the lane's ff_cold band, and moves the lane's fine code of 133 down by those 32 codes to 101. The bench prints `clock_ghz`, which shows how close the estimate came.
