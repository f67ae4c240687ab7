# VCO mirror in triode at the slow corner

At ss_hot a short deck of the first ring measured band 30 at fine code 255 at 4.690 GHz and band 31 at fine code 0 at 4.706 GHz, a gap of 0.34%, and the other band boundaries overlapped by only 0.5 to 1.05%. `vring` sat at 0.53 to 0.55 V under the 0.665 V supply, so the single 40-fin PMOS of the base mirror had 117 to 137 mV across it and lost about 17% of its current in triode. The fine mirror lost the same share, so the fine range shrank to about 4.1% at ss against 5.5% at tt, and the whole band table followed the supply. At ss and -40 C, band 24 ran 8.6% faster at 0.735 V than at 0.665 V (schematic, short transient decks).

The ring was too weak for its current. With an ideal 242 uA source in place of the mirror, `vring` settled at 0.61 V at ss, above any headroom a mirror could have at 0.665 V.

The ring devices are now `slvt` and 1.25 times as wide, which brings `vring` to about 0.47 V at ss, 125 C and leaves about 0.2 V for the mirror (see `vco-ring-swing-clkbuf.md` for the lower bound). Every mirror and sink device is a stack of two 20 nm devices, which behaves like one device of twice the length and holds the copied current with that headroom. The fixed and band capacitors were refit to bring the band table back around 4 GHz, and the fine mirror ratio went from 0.6 to 1.2.

At ss_hot the vco bench now measures a least band overlap of 7.7% and a fine range of at least 10.9%, 3.1 times the largest band step of 3.5% (schematic, `signoff sim signoff/rx_lane.toml vco --corner ss_hot`). The frequency still rises 3.8% from 0.665 to 0.735 V at ss and 125 C (band 28, fine code 128, same run). Most of that comes from the vbc sinks and the fine DAC, whose currents rose 6% and 11% over that step in a short deck of an earlier ring, while the ring alone, fed by an ideal current, moved 0.2%.
