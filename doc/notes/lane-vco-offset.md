# VCO offset in the lane

The first lane run that reached its measurements (tt, band 16, fine 64, the VCO bench's 4 GHz code) had no bit errors over 136 compared bits, but all 35 votes in the compared window were up and the sampling instant sat 0.15 UI from the eye centre. `ck0` averaged 3.9935 GHz in the tracking gear with every vote pushing it up, so the free-running ring was about 0.27% slow in the lane. The proportional path alone corrects at most about 0.1% in the tracking gear, so the phase slipped slowly.

The ring runs slower in the lane than in its bench because the charge pump's real idle current and the clock buffer's loads replace the bench's stand-ins. The fine code in `bench/lane/codes_tt.txt` was raised by 10 codes (about 0.26%). The logic's frequency acquisition and digital integral path will take this over.
