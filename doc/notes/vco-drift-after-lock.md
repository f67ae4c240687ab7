# VCO drift after lock

No state changes the band in run, so a band chosen at one temperature extreme must still reach 4 GHz within the fine range at the other. The first ring lost 6.5% of its frequency from -40 to 125 C at tt and 10% at ss (band 16 and band 24 at fine code 128, schematic, short transient decks), against a fine range of 4.1 to 5.5%, so a lock taken cold could not hold hot.

Part of the loss was the mirror in triode (see `vco-mirror-triode.md`), but the ring has its own temperature coefficient. Fed by an ideal constant current, it still lost 8.7% at tt and 10.2% at ss over the same range, while `vring` moved by less than 1 mV.

The base current now has a part that rises with temperature. An `nmos_rvt` sink at the gate voltage of a 5 uA `nmos_lvt` sink carries 1.08, 1.40 and 1.82 uA a fin at -40, 25 and 125 C at tt (0.91 to 1.68 uA at ff, 1.28 to 1.97 uA at ss), so 18 rvt fins beside 20 lvt fins, each in a stack of two, cancel most of the ring's loss. The residue depends on the process. With the band held, the ss ring runs 4.1% faster at -40 C than at 125 C (band 28, fine code 128), and the ff ring 2.6% faster at 125 C than at -40 C (band 5, fine code 128).

The fine range is therefore sized for half a band step plus that residue, with a fine mirror ratio of 1.2, which gives 11 to 20% over the corners. The vco bench chooses the band at one extreme with the fine code at mid-scale and prints `drift_room_codes`, the fine codes left to the nearer rail at the other extreme with the band held, at 0.665 and at 0.735 V. With the redesigned clock buffer, whose first stage is a tail-free cross-coupled pair (merged in commit 609a2b6), the least room is 1.7 codes (0.06%), for a lock at -40 C and 0.665 V in band 27 at fine 141 that needs fine code 253.3 at 125 C (schematic, record `doc/runs/vco_ss_cold.txt` of commit f4c5676). A lock at ss_hot keeps 34.8 codes at -40 C. At ff_cold a lock at -40 C and 0.665 V in band 8 keeps 77.1 codes at 125 C (record `doc/runs/vco_ff_cold.txt` of commit 358a7dd), once the drift decks' windows followed the supply and temperature shifts (`vco-supply-window-ff-cold.md`). The ss_cold and ss_hot figures were measured again on commit f4c5676 and did not move. The bench of commit 387fd63, which sizes the higher fine codes' windows from the code below, gave 1.6 codes at ss_cold (fine code 253.4 at 125 C, `doc/runs/vco_ss_cold.txt`, commit 9b7fe99), 34.8 at ss_hot and 77.1 at ff_cold, a change within the bench's resolution of about one code. Before that clock buffer, on commit 67fe39f, the least room was 35.7 codes (1.30%) at ss_cold, 62.4 codes at ss_hot and 72.7 codes at ff_cold.

The earlier bench, which stepped the fine code inside one deck, gave 24.8, 59.5 and 70.4 codes on the earlier clock buffer. It read band 27 at fine 128 0.29% low at ss_cold (4.0095 GHz against 4.0212 GHz from a deck that held the band for 5 ns) and measured the one-band drift decks partly inside the ring's start-up (`vco-bench-start-up-window.md`).
