# IIR tail clipped at low weight

The Gm pair of the IIR tap had one fixed 360 ohm degeneration resistor, while its tail current followed the weight. At full weight the tail current times the degeneration is about 0.23 V, a little more than the 0.2 V that each filter node swings, so the pair stayed nearly linear. At weight 8 the tail carries an eighth of that current, so the pair switched fully on a small part of the filter swing and the tail became a clipped, delayed step. At ss_cold and tau code 2 this gave 1.57 UI instead of 1.92 UI, a 19.4% fit error, and 19.4 mV of reach, 1.8 times the weight's linear share. The share and tau search would have met a tau and a reach that both moved with the weight.

The degeneration is now split into six binary branches between `sp` and `sn`, each switched by its own weight bit, so the conductance follows the tail current and their product holds at 0.23 V at every weight. Each branch has its switch between the two halves of its resistor, with fins in the same binary ratio, so the switch resistance keeps the ratio. The summer bench at the four corners now gives at most a 2.5% fit error at weights 8, 31 and 63 for tau codes 0 and 15, and the reach at weight 8 stays within 9% of its linear share. The bench holds the fit error to 3%.
