# Lane stopped on a singular matrix that source stepping resolved

With `.options klu` in the lane deck, the lane at tt on commit 9b40cfb ran its whole 23 ns transient and wrote every waveform, but the bench exited 1 on the log line "singular matrix: check node n.xlane.xvco.npbd1#t" on the 18 dB channel and "check node iref" on the 6 dB channel. Both lines come from the first Newton step of the operating point. Source stepping followed and completed ("Source stepping completed") before the transient started, so the operating point was sound. The lane script failed the run on any singular-matrix line, and the Sparse 1.3 solver had printed none in the earlier records.

The lane script now fails a run on a singular matrix only when no completed gmin or source stepping follows it before "Initial Transient Solution", or when one appears during the transient. This is the rule that the model's characterisation applies to its decks. The measurements of the stopped runs were repeated by hand on their waveforms and gave 0 errors in 136 bits at 18 dB with an eye of 154.7 mVppd, as the record on Sparse 1.3 did.
