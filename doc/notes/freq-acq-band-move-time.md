# Lock time spent on band moves

## What was seen

Frequency acquisition searched fine in windows of 1024 reference cycles after a settling time of 32, so each fine search took 8 windows of 1057 cycles (33.8 us). A fine code that ends within 8 codes of a rail moves the band and searches fine again, at most twice, so the worst acquisition took 27 458 cycles (110 us) against the common-mode wait of 40 us. The model bench recorded 123 to 135 us of lock time, and two band moves would have added about 68 us, to 191 to 202 us against the 200 us limit. No run showed it, because the band search always starts at band 16 and the model's runs from bands 0 and 31 were the same run, neither of them moving the band.

## Cause

The windows were sized for a resolution far finer than the CDR needs. A window of W cycles counts 2W recovered-clock cycles at 4 GHz, so one count is 1/(2W) of the frequency, 488 ppm at 1024. The CDR's acquisition gear follows about 0.39% (a quarter of the UI's edges vote, each moving the phase by 1/64 UI), and the integral path moves the fine code while it does. The settling time of 32 cycles (128 ns) covered a fine code path of about 30 ns through the handshake crossing and output flops, 8 to 12 ns of count synchroniser, and about 2 ns for the fine DAC.

## Fix

`freq_acq` and `rx_ctrl` take fine windows of 384 cycles and a settling time of 16. A count is then 1302 ppm, so the search ends within one count and one fine step (about 1600 ppm at the widest fine step), under half of the acquisition gear's reach. A normal acquisition takes 5185 cycles (20.7 us) and the worst, with two moves, 11 601 cycles (46.4 us), 6.4 us past the common-mode wait.

With that alone, the closed-loop logic bench failed its case of a ring that drifts 3% slow at 100 ppm/us. After the lock monitor flagged the fine code at a rail, acquisition ended 20 us before the common-mode wait did, the ring drifted 0.2% more before the CDR started, and every lock state timed out. The fine search now repeats in the band found while the sequencer waits, holding each result for one cycle after done, so the sequencer leaves on a code at most one search (12.8 us) old. The bias state then ends at 46.4 us with no move, one or two, and the drift case relocks 129.4 us after the failure. `tb_freq_acq` delays the codes by 8 reference cycles before its VCO model, as the crossing does, and forces one and two moves each way by stepping the ring after the band search. The model bench does the same on the characterised ring at every corner and takes the lock time as the worst of those cases and the free run.

The 384-cycle windows alone gave up the 700 ppm accuracy of the fine code. The fine search now ends in 1024-cycle windows and repeats only around its code, as described in [Fine resolution of frequency acquisition](freq-acq-fine-resolution.md).
