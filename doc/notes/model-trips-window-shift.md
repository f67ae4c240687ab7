# Trip search at ss_cold lost the bracket it had found

At ss_cold the even slicer's search at trim +31 ended with "found no trip point" after 12 decisions. Its window of 66.2 plus or minus 4 mV came from a 2 mV trim step, and the step at ss_cold is about 1.9 mV, so the trip point lay just below the window at about 62.5 mV.

Cause: a window whose decisions all fell on one side was replaced by the adjacent window, and the search then forgot the side it had tested. The lower window decided 0 everywhere, so the search moved back up to the first window, and the two alternated until the limit of four moves.

Fix: the untested side widens by the window's width and the tested side stays, so the bracket only grows until both decisions are seen.
