# Channel loss branches missed their fit

## Seen

The first skin-effect fit placed five R-L branch corners from 0.1 to 25.6 GHz in steps of 4. Its series resistance followed the square root of frequency only within 13% between 0.1 and 25 GHz, and the error was largest at the top of the band. A free non-negative fit of dielectric R-C branches at 1, 4, 16 and 64 GHz missed a conductance proportional to frequency by up to 30% from 0.5 to 15 GHz, and the solver set one branch to zero.

## Cause

An R-L branch adds resistance that rises with frequency only below its corner and is flat above it. With the top corner inside the band, nothing could carry the rise above 25 GHz. The dielectric fit had too few branches to cover the band and traded them against each other.

## Fix

The skin-effect corners now run from 0.1 to 102.4 GHz in steps of 4 and are fitted from 0.3 to 25 GHz, which holds within 0.7%. The dielectric branches have equal capacitance at corners of 1, 3.16, 10 and 31.6 GHz, which gives a loss tangent between 0.072 and 0.083 from 2 to 20 GHz. `bench/channel/sections.py` holds the fit.

Note that the internal inductance of the skin-effect branches raises the characteristic impedance to about 75 ohm at 100 MHz and 101 ohm at 10 MHz. A lowest corner of 50 MHz raised it to 111 ohm at 10 MHz, so no corner is placed below 100 MHz.
