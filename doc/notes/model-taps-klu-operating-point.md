# Taps deck without an operating point from gmin stepping under KLU

The model bench at tt stopped in characterisation with "tap responses failed" once the taps deck (`bench/model/taps.sp`) ran with `.options klu`. The first transient's operating point met a singular matrix at `n.xdt.nstp3#t` and then at `ctle_p`, dynamic and true gmin stepping both failed, and source stepping completed. `characterize.sh` counts a failed gmin stepping as a failed deck, so the bench stopped although every figure had been printed. The figures were those of the default solver (the IIR reach within 0.0001 mV at every tau code).

With the default solver the same deck completes gmin stepping. KLU also saved no CPU time in this deck (84.4 against 86.3 CPU s at tt, on a loaded machine), so the taps deck keeps the default solver. The clock, front-end, decision and band decks run with KLU.

The run that showed it is `tools/record.sh model tt` on commit b286da0.
