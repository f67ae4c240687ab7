# Series switch loss

The first series switch was a transmission gate of 16 nmos and 24 pmos slvt fins. It lost 0.26 dB at low frequency and 0.5 dB above 2 GHz against the CTLE input.

The nmos half is below threshold at the 0.51 V input common mode (Vgs about 0.19 V), so the pmos carried all of the signal at about 300 ohm. Above the passive network's zero the CTLE input falls to its shunt resistance (4.5 kohm per side), which made the step in loss. It was a resistive divider, not a pole.

The switch is now 48 pmos slvt fins with no nmos half. It loses 0.29 dB, flat from 2 to 12 GHz.
