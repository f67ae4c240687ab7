# Gaps between VCO bands at the major code transitions

The first band table used strictly binary capacitors (0.3 fF to 4.8 fF). Adjacent bands overlapped everywhere except at the transitions 15 to 16, 23 to 24 and 27 to 28, where the step reached 7% against a fine range of 5.5%, leaving a gap of up to 1.3%.

An off switch leaves its capacitor in series with the switch drain and the 0.15 fF wire load, and that residue is a larger fraction of the small capacitors. A fit of 1/f over the 32 bands gave effective steps in the ratio 1 : 2.4 : 5.6 : 12.1 : 25.2 instead of 1 : 2 : 4 : 8 : 16.

The capacitors are now sized so that the effective steps are binary (0.365, 0.612, 1.12, 2.13 and 4.14 fF with switches of 1, 1, 2, 4 and 8 fins), and the fixed capacitor was raised to keep band 16 at 4 GHz. If you change a switch size or the wire load, refit the steps from the band table.
