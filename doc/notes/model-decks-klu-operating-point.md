# Model decks that lose their operating point under KLU

The model bench at tt stopped in characterisation with "tap responses failed" once the taps deck (`bench/model/taps.sp`) ran with `.options klu`. The first transient's operating point met a singular matrix at `n.xdt.nstp3#t` and then at `ctle_p`, dynamic and true gmin stepping both failed, and source stepping completed. `characterize.sh` counts a failed gmin stepping as a failed deck, so the bench stopped although every figure had been printed.

With the default solver the same deck completes gmin stepping.

The operating points of the clock, front-end and decision decks were then run alone with KLU at ss_hot, ss_cold and ff_cold. The front-end deck at ff_cold met a singular first Newton step at `n.xiir.nmux_np1#t` and reached its operating point by source stepping only, which `characterize.sh` also rejects, while the default solver reaches it with no singular step. The clock deck met a singular step at ss_hot and ff_cold that gmin stepping resolved, and the decision deck none.

KLU saved no CPU time that a loaded machine could show in either deck (taps 84.4 against 86.3 CPU s, front end 49.8 and 37.4 against 49.2 and 33.5 CPU s, at tt), so the taps and front-end decks keep the default solver. The clock, decision and band decks run with KLU.

The runs that showed it are `tools/record.sh model tt` on commit b286da0 and the operating points of the three decks at the other corners on commit 0d48d42.
