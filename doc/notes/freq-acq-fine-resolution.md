# Fine resolution of frequency acquisition

## What was seen

With fine windows of 384 cycles, `tb_freq_acq` no longer held its cases within 700 ppm of the target. Its bound had been widened to one count and one fine step (1536 ppm), and the sequencer could take a code up to 1302 ppm fast.

## Cause

One count of a window of W reference cycles is 1/(2W) of the frequency, 1302 ppm at 384 cycles. A binary search ends less than one count fast or one fine step slow of the ring's own code, so 384-cycle windows cannot give 700 ppm. The 1024-cycle windows that can (488 ppm a count) cost 33.3 us for 8 bits, and with two band moves the acquisition would take 110 us.

## Fix

`freq_acq` searches fine bits 7 to 3 in 384-cycle windows and decides band moves on that prefix. It then searches the 16 codes from 8 below the prefix in four 1024-cycle windows (`RefineWindowCycles`), so the code ends less than 488 ppm fast or one fine step slow. The prefix leaves the ring's own code within those 16 codes whenever a fine step is 163 ppm or more. An acquisition takes 32.6 us, 40.6 us with one band move and 48.6 us with two, inside the 50 us that `tb_freq_acq` allows. While the sequencer waits, the 16 codes around the code in use are searched again. A repeat whose first window is more than 4 counts off starts again from bit 7, so a ring that steps by 0.8% is followed in one window and one search. `tb_freq_acq` is back to 700 ppm in every case, the new ones included.

The bias state now ends at 49.2 us without a band move, 2.8 us later than before, because the first result after the 40 us wait comes from a repeat. The lock time of the model grew by about that much in the free runs and fell by about 6 us in the runs with one band move.

The closed-loop case of a ring that drifts 3% slow at 100 ppm/us relocks 197.0 us after the failure, against its limit of 200 us, so its margin is small. Its first relock attempt ends the bias state on fine 118 and times out in the lock state (code 5) with the CDR at fine 124. The code is within 488 ppm of the ring when it is counted, but the ring drifts about 5 fine codes further during calibration and the CDR's pull-in, and the CDR does not declare lock while it catches up. The 384-cycle search ended up to one count fast, about 5 codes ahead of this slow drift, which is why its first attempt locked. The second attempt ends the bias state on fine 148 and locks 4.2 us after entering the lock state. A drift of the other sign was not run.
