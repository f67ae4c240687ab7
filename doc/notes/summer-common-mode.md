# Summer common mode near the slicer window

The summer's load drop is fixed as a share of the supply by the bias, so its common mode follows VDD. With the 1.2 mA input pair it sat at 0.475 V at tt and 0.454 V at ss_cold in the summer bench with the real bias and front end, only 4 mV inside the slicers' 0.45 to 0.55 V window. The 0.51 V in the resistor comment came from a block bench with an ideal bias stand-in, whose diode sets a lower tail current than `bias` gives to a tail with 0.2 V across it.

The input pair's tail is now 86 fins instead of 120. The taps set most of the load drop and their reach must hold, so the pair gives up the current. The common mode is 0.499 V at tt, 0.474 V at ss_hot, 0.476 V at ss_cold and 0.526 V at ff_cold with both taps at zero, and moves by at most 3.5 mV at full scale. Because the drop is a share of VDD, about 25 mV of margin to each edge of the window is the most that the supply spread leaves.

The summer gain fell from 1.22 to 1.07 at tt with the current. It still spreads from 0.86 at ss_hot to 1.24 at ff_cold, mostly with temperature through gm/ID. Degenerating the pair to narrow that spread costs gain at ss_hot, where the eye is smallest: 60 ohm between split tails gave 0.72 to 0.96 (a ratio of 1.34 against 1.43), so no degeneration was added.

With the lower gain and the IIR tap now linear at weight 8, the lane at tt (schematic, `signoff sim signoff/rx_lane.toml lane --corner tt`, codes 28 and 8) gives a summer-output eye of 131.5 mVppd and 0.86 UI against 169 mVppd and 0.85 UI before, still with 0 errors in 136 bits and the summer common mode at 497 mV. Weights 24 and 14, which keep the earlier cancellation relative to the signal, gave 125.2 mVppd in the same bench, so the codes stay at 28 and 8.
