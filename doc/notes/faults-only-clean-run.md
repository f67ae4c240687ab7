# A faults-only run starts the whole specification

`signoff run signoff/rx_lane.toml --only faults -j 2`, with the CTLE fault's entry added to the configuration, first started a clean run of the specification in the working tree (`--only =spec --items=` with no item named, one core) beside the faulted runs. Within five minutes it had started the lane bench at tt, which costs about 27 CPU minutes a corner, ahead of the lane at the other corners and every other bench. The run was stopped there. By then the faulted copy of the logic fault had failed its row, and the faulted copy of the slicer fault had finished its bench at ss_hot and was part way through tt.

## Cause

A run limited to the faults has no clean results of the rows that the faults name, so signoff makes them in the same run, and its clean run covers every row of the specification. In a whole run the specification is run once anyway.

## Fix

The rows of one fault were checked with the command that signoff gives each faulted copy, `signoff run signoff/rx_lane.toml --only =spec --items=ROW -j 1`, run in a copy of the project with the patch applied. The clean figures of the same row come from the model bench runs at each corner. A whole `signoff run` judges the entry as CI does.
