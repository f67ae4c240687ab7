# VCO bench CPU

## What was seen

The vco bench costs 336 to 479 CPU s a corner in its records, against the 180 s planned for a block bench. On commit c057409 it took 375.8 CPU s at tt, beside other runs at a load average of 10 to 17 (`doc/runs/vco_tt_base.txt`, schematic). Its three band runs simulated 18.96, 17.82 and 16.74 ns and took 136.4, 125.7 and 110.9 CPU s.

## Where the time goes

Of the 53.5 ns at tt, 36.6 ns are measurement windows, 14.0 ns are the settling times after the band steps (0.1 ns after each and the longer waits after changes of bits 2 to 4), and 3 ns are the lead of each run. The deck holds 408 transistors (vco 132, idac 44, cp 66, clkbuf 166), and its cost follows the simulated time at the 3 ps step.

| Run | Windows, ns | Own periods in them, ns | Ratio |
|---|---|---|---|
| fine 0 | 13.31 | 9.36 | 1.42 |
| fine 128 | 12.17 | 8.53 | 1.43 |
| fine 255 | 11.09 | 7.95 | 1.40 |

The fine-0 windows follow the process plan, and the higher codes follow the code below, which runs 7 to 10% slower in the same band.

## Why it was not cut

- Four clocks a quarter period apart need 1.25 periods for one whole period of one of them. Falling crossings add no phase, because each clock falls where its complement rises. Windows of exactly 1.25 own periods would save about 4.5 ns, 8% of the deck, before any margin for a window sized ahead of the run.
- Cut after the run to 1.3 of their own periods, the windows of the record `doc/runs/vco_tt_base.txt` would take 33.6 ns instead of 36.6 ns (5.6% of the deck), and `vco_bands` on the same waveforms moved table points by up to 0.065% and `band_error_pct` from 0.971 to 0.943. A deck can size its windows that closely only from periods it has not yet measured.
- The band figures read all three fine codes of every band (overlap, the fine range of every band and the largest step at the middle code), so none of the 96 windows can go.
- The settling times and the lead hold the stepping residue and the ring's start-up within the table's resolution (see the note on ring start-up in the first step of a vco deck).
- Three rings in one run, or the fine codes in one transient, save nothing. The cost follows transistors times simulated time, and a fine code step disturbs the fine DAC for several nanoseconds.

The deck was left as it is, because no change found here takes more than about a tenth off it, and 180 CPU s a corner would need about half.
