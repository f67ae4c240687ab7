# VCO ring that was not current-starved

The first ring (4-fin NMOS, 6-fin PMOS main inverters, about 0.5 mA of mirror current) ran with `vring` at 0.65 V, only 50 mV under the supply. The mirror devices were in triode, so the frequency followed the ring's own load line and not the current.

For a given ring, `vring` is set by the current alone, and the band capacitance only sets the frequency. The ring was therefore made twice as wide for the same current, which brings `vring` to about 0.5 V at 0.3 mA, and a fixed capacitor on every phase brings the band range down to 2.8 to 6.7 GHz at tt. Check `vring_v` in the VCO testbench whenever the ring or the current is resized. At ss_hot `vring` is only 0.13 V under the 0.665 V supply, the mirrors leave saturation, and the fine gain falls by about 30% against tt.
