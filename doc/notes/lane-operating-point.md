# Lane operating point

The first lane decks spent about two minutes on the operating point at tt. Dynamic and true gmin stepping both failed on the whole deck, and only source stepping converged. The latches, flops and the held ring have several stable states, and gmin stepping walks them into a corner from which Newton does not return.

The lane deck now sets `gminsteps=0`, so ngspice goes straight to source stepping, which converges in about 12 s. Nothing in the circuit was changed for this.
