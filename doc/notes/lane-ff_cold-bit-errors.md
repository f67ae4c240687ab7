# Bit errors of the lane at ff_cold

## What was seen

Once the lane ran through at ff_cold, it made 16 errors in 136 compared bits (schematic, codes from the model with band 4 and fine 137, mismatch seed alder), in the record `doc/runs/lane_ff_cold.txt` (commit 02d42ef) and with 0.3 fF instead of 0.15 fF on the vote gate outputs alike (`build/try/lane_ff_e`). The other rows of the bench were met there: eye height 158.5 mV, eye width 0.868 UI, 0.523 pJ a bit, and 2.4% between the eye of the model and that of the lane. The records at tt, ss_hot and ss_cold, with the same loads (commit 07499a8), have no errors in 136 bits each.

Every error is a sent 0 read as 1, in even and odd bits alike (7 and 9), and in each case the same slicer's decisions two bits before and after were 1. The decision on the summer output is therefore lost where it falls from 1 to 0, while the eye at the summer output, taken at the sampling clocks, is open by 158 mV.

## Cause

The demux flops took their complement clocks from the opposite VCO phase, and at ff_cold the phases overlap (`doc/notes/demux-opposite-phase-complement.md`). Before that was found, the search went as follows. The recorded deck was rerun to 12.5 ns with the slicer outputs saved (`build/try/deck_Hdiag`, the same deck and codes). All 26 data decisions from 9 ns to 12.3 ns agreed with the sign of the summer output at their clock edge (83 to 110 mV), and `qe` and `qo` followed them. The demux takes these into the words, and at ff_cold it loses falling decisions. At that time no demux testbench had run at ff_cold.

## Fix

Every demux flop makes its complement clock locally (`doc/notes/demux-opposite-phase-complement.md`), and `clkbuf` now decides each edge at the ring pair's crossing with a tail-free stage, which brings the duty back to about 50% (`doc/notes/clkbuf-mid-swing.md`). On those circuits the lane made no error in 136 bits at ff_cold (`doc/runs/lane_ff_cold.txt`, commit 720e2de).
