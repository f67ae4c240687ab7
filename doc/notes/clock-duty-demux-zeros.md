# Clock duty and demux zeros on the real clocks

The clock bench at ff_cold (`doc/runs/clock_ff_cold_before.txt`, commit 382971fa8607) ran the four slicer clocks at 65.1 to 65.4% duty, with ck0 and ck180 both high for 76.5 ps of every period. The demux then failed 45 of 203 self-synchronising checks, and the even, first-edge and second-edge streams kept no isolated zero at all, so the bench failed on its isolated-bit minimum as well as on errors. The error stream, which shifts through only one ck180 flop, kept every bit.

At tt the same bench gave 60.7 to 60.8% duty, 53.8 ps of overlap and no demux error in 186 checked bits. Those figures were measured again from the waveform of `doc/runs/clock_tt_before.txt`, because that recorded run stopped on the operating point's singular-matrix warning before its measurements (see below).

The cause is in the design review (V1 and V2). The first inverter of each clkbuf path trips near the top of the ring swing (8.3 mV of headroom at ff_cold and 19.4 mV at tt), and every demux flop takes its complement clock from the opposite phase, so it is transparent while both phases are high. The fixes are a first stage in `clkbuf` that decides each edge on a complementary ring pair, and a demux flop that makes its complement clock locally.

The tt run also showed that the operating point of this deck meets a singular matrix in `bbpd` on its first try. Source stepping completes after it. The bench now fails on a singular matrix only when no completed stepping follows it, as the dfe bench does.
