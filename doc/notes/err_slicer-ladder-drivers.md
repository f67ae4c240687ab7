# Error slicer ladder drivers

## What was seen

In the threshold DAC with 200k and 400k ladders, the gate difference moved 1.76 mV from code 0 to code 1 and 2.88 mV from code 1 to code 2 at tt, against 2.44 mV a code on average, and code 0 sat 0.38 mV off zero. That is a non-linearity of about 0.28 LSB on the least significant bit. It was seen in an operating-point sweep of the gate difference over every code (schematic, a run that was not recorded).

## Cause

The end legs of both ladders hung on `s` and `sb`, the 1-fin buffers that also drive the steering gates, and the bit legs went through a 1-fin buffer and a 1-fin transmission gate. Each buffer's drop (5 to 8 mV at tt) changed with the code, because the ladder current through it did, so the legs were not equal sources.

## Fix

Every leg, the end legs included, has its own inverter of 3 NMOS and 4 PMOS fins, about 1.8 kOhm at tt. The steering gates now drive only those inverters. Half the driver's resistance is added to each series resistor (115.9k against 115k), so a leg of 230k plus its driver still sees twice its downstream resistance. The worst DNL over all 127 codes is 0.014 to 0.047 LSB at the four corners (`doc/runs/err_slicer_CORNER.txt`, schematic).
