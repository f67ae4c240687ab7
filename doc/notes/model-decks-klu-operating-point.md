# Model decks that lose their operating point under KLU

The model bench at tt stopped in characterisation with "tap responses failed" once the taps deck (`bench/model/taps.sp`) ran with `.options klu`. The first transient's operating point met a singular matrix at `n.xdt.nstp3#t` and then at `ctle_p`, dynamic and true gmin stepping both failed, and source stepping completed. `characterize.sh` counts a failed gmin stepping as a failed deck, so the bench stopped although every figure had been printed.

With the default solver the same deck completes gmin stepping.

The operating points of the clock, front-end and decision decks were then run alone with KLU at ss_hot, ss_cold and ff_cold. The front-end deck at ff_cold met a singular first Newton step at `n.xiir.nmux_np1#t` and reached its operating point by source stepping only, which `characterize.sh` also rejects, while the default solver reaches it with no singular step. The clock deck met a singular step at ss_hot and ff_cold that gmin stepping resolved, and the decision deck none.

KLU saved no CPU time that a loaded machine could show in either deck (taps 84.4 against 86.3 CPU s, front end 49.8 and 37.4 against 49.2 and 33.5 CPU s, at tt), so the taps and front-end decks keep the default solver.

The clock deck ran through with KLU at tt, in 134.8 and 132.1 CPU s against 136.3 s without it. Its figures matched to their printed digits except band 16 at fine 192 (`state_ghz_3`), which moved from 3.94015 to 3.94016 GHz. The closed loop then moved `margin_1e12_mv` from 71.46 to 71.79 mV and the lock time on the 6 dB channel from 123.484 to 123.468 us. The clock deck therefore keeps the default solver as well, and so does the band deck of the lane, which measures the same clock path and which no run has checked under KLU. Only the decision deck, whose figures were equal at tt, runs with KLU.

The runs that showed it are `tools/record.sh model tt` on commit b286da0 and the operating points of the three decks at the other corners on commit 0d48d42.
