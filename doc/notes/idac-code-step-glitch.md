# Fine DAC glitch at code steps

The first fine DAC switched each binary-weighted sink on and off in series with its code switch. In a code ramp of 100 ps a step, the DAC was far from monotonic (worst step -2.4 LSB, DNL 3.8 LSB), and the VCO frequency went down from fine code 95 to 96.

When a sink is switched off, its drain falls to ground, and when it is switched on it rises to about 0.4 V. That step couples through the gate-drain capacitance of up to 128 fins into `vlsb`, which is held only by a 1-fin diode at 0.24 uA and recovers with a time constant of about 1.6 ns. In subthreshold, a few millivolts on `vlsb` moves every bit.

Each sink is now steered either to `iout` or to `vdd` by a pair of switches, so it always conducts and its drain stays near 0.4 V. With 250 ps a step, the DAC is monotonic (smallest step 0.52 LSB, DNL 1.56 LSB). The LSB also moved from 0.28 uA to 0.236 uA because the sink drains no longer follow `iout`.
