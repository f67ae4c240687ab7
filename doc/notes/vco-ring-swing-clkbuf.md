# Ring swing too small for the clock buffer

The ring phases swing from 0 to `vring`, and the clock buffer restores them with CMOS inverters on the full supply. A ring of `slvt` devices 1.5 times the first width ran with `vring` at 0.36 V at ff, 125 C and 0.735 V with the fine code at 0 (band 3). The ring still oscillated, but `ck0` stayed high for about 1 ns because the buffer's input inverters no longer crossed their trip point. The vco bench caught it as a step with no whole clock period.

The ring devices are now 1.25 times the first width, which lifts `vring` to about 0.40 V at that corner and keeps about 0.2 V for the mirror at ss, 125 C and 0.665 V. An `lvt` ring of 1.5 times the width gave `vring` of 0.44 to 0.50 V but drifted over temperature by -2.5% at ss and +6.6% at ff, which no fine range of this size covers. When you change the ring devices or the base current, check `ck0` at ff, 125 C and 0.735 V at band 0 and fine code 0, where `vring` is lowest.
