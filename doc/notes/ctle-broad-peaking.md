# Peaking too broad at 0.5 mA a side

The first CTLE ran 0.5 mA a side into 340 ohm loads with a 300 ohm, 150 fF degeneration and a passive network that attenuated the low frequencies to 1/3. With the 18 dB link it gave a main cursor of 89 mV but a first post-cursor of only 17 mV, so the DFE had little to do and the boost was spent on the main cursor.

The output pole of a 340 ohm load into about 15 fF is above 30 GHz, so the response kept rising to 25 GHz and the boost was spread well past the 4 GHz band. Halving the current into 680 ohm loads with the degeneration scaled to 600 ohm and 75 fF, and moving the passive zero down to 0.41 GHz with 6 kohm and 65 fF, gives 118 mV of main cursor with a 35 mV first post-cursor and later cursors under 6 mV. The response still peaks at 18 GHz, but the gain at 4 GHz is 8.7 dB above DC and the power halves.
