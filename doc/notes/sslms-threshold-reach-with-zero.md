# LMS threshold reach cut by the error slicer zero

The first version of the error slicer zero kept the LMS threshold accumulator at its old limits of plus and minus 63 and only saturated its sum with the zero. On mismatch seed maple at ss_cold (model, `doc/runs/model_ss_cold_maple.txt`, first recorded on commit 03cb826 and again on 7cf3f59 with the same codes) the zero was -17 on the 6 dB channel and the threshold at lock was 45, so the LMS sat at 62 of its 63. The port could then reach only 63 - 17 = 46, where the threshold without the zero could reach 63. A level 2 mV higher would have clamped the LMS with the port still 17 codes from its rail.

## Cause

With a zero z the LMS works in codes from the slicer's own zero, and the port takes only the codes from -63 - z to 63 - z. Limits of plus and minus 63 cut |z| codes off one end of that range, so a positive offset on the error slicer took reach away at the top, the end the +1 level needs.

## Fix

The threshold accumulator in `sslms` has one more integer bit, and its limits are -63 - z and 63 - z, so the LMS reaches both rails of the port for any zero and never winds up past them. `tb_eq_search` checks it with a zero of -20, an error slicer at +40 mV and a 140 mV level: the LMS settles at 70 and the port at 50. The search's trial codes stay at plus and minus 63 from the zero, so the edge search still reaches |z| codes less at one rail than before, which the logic documentation states.
