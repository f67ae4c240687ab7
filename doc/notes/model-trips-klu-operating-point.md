# Slicer trip deck took a decision from a failed operating point under KLU

With `.options klu`, the trip-point deck at tt met "source stepping failed" and "Transient op failed, timestep too small" at one decision of 25, in the search of the even slicer at trim +31. The control block went on with the vectors that were left, and printed 63.7 mV for a trip point that decisions from good operating points put between 65.5 and 66.5 mV. KLU also reported singular matrices at the thermal nodes of the slicers' ladder switches (for example `n.xse.npmn0a#t`) at most operating points.

Fix: the deck uses the default solver, with which all 25 operating points completed their source stepping at tt, and it checks that each transient reached its stop time. A search whose transient stopped ends at once, counts in `trips_missed_searches`, and the characterisation then fails.
