# Acquisition gear during frequency acquisition

In the first closed-loop runs of the logic on the link model, every bring-up at -200 ppm timed out in the lock state (failure code 5) and restarted into the same fine code forever, while +200 ppm locked. On a lane with 4 GHz 0.3% above its band, frequency acquisition ended at fine 157 where the ring's own 4 GHz code is 141. With the charge pump's steps set to zero in the model, the same search ended at 143.

The cause was the charge pump. `gear_o` reset to the acquisition gear and stayed there through the bias state, and the analog phase detector votes whenever data arrives, so the proportional path pulled the ring towards the data rate while `freq_acq` counted it. The count then read close to 4 GHz over a range of fine codes, and the binary search ended anywhere in that range. The CDR's integral path had to walk the fine code back by about 12 codes in the lock state, and at -200 ppm it was still walking when the lock window closed.

`cdr_int` now drives the tracking gear while the CDR is not enabled, and the acquisition gear only for the pull-in after it is. The pull during the count is four times smaller, the search ends within about 2 codes of the ring's own code, and every case of the closed-loop logic bench locks at both signs of 200 ppm. The check in `tb_rx_ctrl` that the released codes return to the engines now expects the tracking gear, because the CDR is idle there.
