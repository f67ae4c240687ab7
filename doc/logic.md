# Training logic

The logic is synthesisable SystemVerilog in `rtl/`. It is not built yet, so the transistor lane takes its codes from `bench/lane/codes_tt.txt`, set by hand. This page holds the rules that the modules must keep when they are written.

The register block, the sequencer and its time-outs run on the 250 MHz reference clock, because they must act while the VCO is stopped or far off frequency. The data engines run on the recovered 500 MHz clock (VCO/8), and one stage at 1 GHz packs two demux words into each 16-bit word, first bit received in bit 0.

| Module | Function and rules |
|---|---|
| rx_ctrl | Top, clock domains, code outputs to the analog ports |
| seq | Bias and common-mode wait with frequency acquisition alongside, offset calibration, CDR lock, adaptation, run. Every state has a time-out set from its count with margin. In run, lock is monitored: the lock flag clears and acquisition restarts when qualified transitions are absent, or the fine code stays within a guard of a rail, for a set window |
| freq_acq | Counts VCO/8 cycles in windows of reference cycles. Binary search of band, then the neighbouring band is counted and the nearer kept, then binary search of fine. A fine code that ends within a guard of a rail moves the band and searches again |
| cdr_int | Digital BBPD on the demuxed bits, integral accumulator and first-order sigma-delta on the fine code, both clamped at the rails, and the CP gear switch after pull-in |
| offset_cal | With the cal switches on, binary search of each slicer's trim towards 50% ones, at IIR weight zero and at full IIR weight of each sign with the IIR filter input held. The trim in use is interpolated from the IIR weight. A saturated trim is flagged |
| sslms | Sign-sign LMS of the total first post-cursor and of the error threshold on the d = +1 samples |
| eq_search | A coarse two-dimensional grid of share and tau, then a refinement around its best point, within the lock-time budget. Each point lets the LMS settle, freezes it, and bisects the error threshold in 7 dwells for the inner eye edge |
| prbs | PRBS7 and PRBS31 generation and self-synchronising checking with an error counter |
| regs | Control, status, code read-back and overrides, PRBS count, eye-margin result |

The logic bench closes its loops around the model. It must hold cases with 3.0% and 3.6% band steps from bands 0 and 31 at plus and minus 200 ppm, a case where calibration cannot succeed, a case where the host stops sending in run (the lock flag must clear), a case with the fine code held at a rail, and a check that the search ends well inside its time-out.
