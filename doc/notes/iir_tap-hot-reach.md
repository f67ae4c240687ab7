# IIR reach and summer gain fall at ss_hot

The first sizing of the IIR Gm pair (96 fins a side, 6.5 uA/fin at full weight, 350 ohm between the sources) gave 74 mV of DC reach at tt but 64.8 mV at ss_hot, within 8% of the 60 mV floor. The summer pair at 5 uA/fin had a gain of 0.94 at tt and 0.76 at ss_hot. At 125 C and the slow corner gm/ID falls, and the pair's own 2/gm became a large part of the degeneration, so the reach dropped with it.

Both pairs now run at lower current density, 144 fins a side for the Gm pair and 160 for the summer pair, and the degeneration is 360 ohm. The IIR reach is 68.7 mV at ss_hot and 78.8 mV at tt, and the summer gain is 0.86 at ss_hot and 1.07 at tt. The extra Gm gate capacitance was taken out of the fixed filter capacitor, so the shortest tau did not move.
