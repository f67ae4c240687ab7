# Phase not settled at the end of a 32-bit preamble on the 6 dB channel

On the 6 dB channel at tt (commit 9b40cfb, codes trained on the 6 dB channel, 32-bit preamble) the lane made no error in 136 bits and opened an eye of 240.8 mVppd, but the phase of the edge clocks was still 0.12 UI from its settled value when the gear changed. It entered 0.05 UI of that value only at bit 56, in the tracking gear, and `phase_settle` failed the run.

The phase started 0.2 UI from its settled value, where on the 18 dB channel at tt it started within 0.05 UI. The starting phase is set by the channel's delay (5.0 UI on the 18 dB channel, 1.8 UI on the 6 dB one) against the ring's start, so it is an accident of the bench. In the acquisition gear the phase moved about 0.0065 UI a bit, which pulls in 0.2 UI in about 30 bits and half a UI in about 70.

The 6 dB channel now keeps a 64-bit preamble by default, and the 18 dB channel takes 32. The 18 dB setting holds only where the lane starts close to its lock phase, so every corner's record must show `phase_settle_bit` before the gear change, which the bench enforces.

With 64 bits (commit be305b4) the 6 dB lane at tt again made no error in 136 bits (eye 240.5 mVppd), and the phase came within 0.05 UI of its settled value by bit 37. It then wandered in the acquisition gear up to 0.059 UI above that value between bits 53 and 63, and it ended the preamble 0.051 UI off, so the bench still failed (settling bit 63, gear change at bit 62). After the gear change the running mean stayed within 0.044 UI. The dither of the acquisition gear on this channel is about as large as the 0.05 UI tolerance, so a longer preamble alone does not make the gate safe there. The gate was left at 0.05 UI.
