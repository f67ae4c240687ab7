# Clock-path bench

The clock bench runs the lane's clock path on transistors and feeds the demux from the clocks that path makes. One ngspice transient holds the real `bias`, `vco`, `idac`, `clkbuf`, `clkdiv` and `demux`, with every block that the lane hangs on the clocks as load: the four data and edge slicers, `err_slicer`, `dfe_sel`, `bbpd` and `cp`. Every joining net carries 0.15 fF times cscale of wire load, and the demux outputs carry the logic's 1 fF, as in the lane bench. The slicers see the summer stand-in of `bench/blocks/clk_path.sp`, and their q outputs are left on wire load alone.

The VCO runs at the band and fine codes that the lane trained at the same corner, read from `bench/clock/codes.txt` (one line a corner). A corner without a line fails the bench. The charge pump stays in the tracking gear and takes its votes from the phase detector, so the frequency the bench ran at is printed as `clock_ghz`.

## Stream generators

Each demux input comes from its own PRBS7 generator (x^7 + x^6 + 1) of seven static flops and one XOR gate, clocked by that stream's clock:

| Stream | Demux input | Clock | Demux outputs |
|---|---|---|---|
| even data | qe | ck0 | dout0 to dout3 |
| odd data | qo | ck180 | dout4 to dout7 |
| first edge | qx | ck90 | dout8 to dout11 |
| second edge | qy | ck270 | dout12 to dout15 |
| error | qerr | ck_err | errq |

The generator is a local subcircuit of the deck, not a block of the IP. Its flop is the demux's static flop, which holds q = 1 while en is low, but each generator makes its complement clock locally from two inverters on its own clock input. Four of the seven flops store the complement of their bit, so every generator starts from the state 1001100 and opens with the alternating run 1010101 of PRBS7.

The error stream carries one bit a word, so it sets the length of the run. Its generator holds 1001100 while en is low, and the first bit of that state reaches the demux word read at about 1.65 ns, the second word. The bench checks from that word on. The seven stored bits are the history of the first check, and the run 1010101 that follows gives exactly 2 isolated zeros and 2 isolated ones within 12 words. With one ck_err edge more before the second word, 12 words still hold 2 of each. With one edge fewer the stream would keep a single isolated zero, and the bench would fail on its minimum. A 3-bit generator (x^3 + x^2 + 1, period 1110010) has only 3 bits of history but one isolated zero and one isolated one in each period of 7, so it would need 13 to 15 words for the same count, and it is not used. The data and edge streams carry 4 bits a word and hold 4 isolated zeros and 6 isolated ones in the same 12 words (`doc/runs/clock_tt.txt`).

A generator's output changes after one inverter, a transmission gate and the 2-fin output inverter, on average 33.3 ps after its clock edge at tt and 25.0 ps at ff_cold. A slicer with the stand-in's 100 mVppd input and its SR latch gives q 29.8 ps after the edge at tt and 21.6 ps at ff_cold. Both were measured as qe and sqe against ck0 in the waveforms of `doc/runs/clock_tt.txt` and `doc/runs/clock_ff_cold.txt`. The generator is 3 to 4 ps slower on average but steadier, with a spread of 4.9 ps against the slicer's 9.0 ps at tt. A slicer near the eye's edge is slower still, so the lane gives the demux's first flop more hold and less set-up than this bench does. The two inverters of each generator add 4 fins of gate to its clock, which is small against the slicers, demux and phase detector on that clock.

## Checks

The demux words are read 0.5 ns after each rising edge of clk1g, one word an edge, with the oldest bit in the lowest index. Each stream is rebuilt from its four lines (errq gives one bit a word) after the first word, which clk1g makes as en releases the divider. Each bit from the eighth on is checked against the XOR of the bits 6 and 7 before it in its own stream. A bit read wrong therefore fails up to three checks. The check is done by `build/meas/demux_check` (library `meas/lib/stream_check.cpp`).

A stream stuck at 0 passes the feedback check, so every stream must also carry at least 2 isolated zeros and 2 isolated ones among its checked bits, or the bench fails.

The clock figures come from the same transient, from 1.5 ns to the end, by `build/meas/clock_skew` with its duty, overlap and stage options. Every threshold is VDD/2.

| Figure | Unit | Meaning |
|---|---|---|
| `clock_ghz` | GHz | ck0 frequency the bench ran at |
| `duty_ck0_pct` to `duty_ck270_pct` | % | High time over period of each slicer clock |
| `duty_min_pct`, `duty_max_pct` | % | Least and largest of the four |
| `overlap_ps` | ps | Time in each period that ck0 and ck180 are both high |
| `quad_error_ps` | ps | Largest error of ck90, ck180 and ck270 against quarter periods |
| `err_skew_ps` | ps | ck_err rising edge minus the ck0 edge it copies |
| `headroom_mv` | mV | Lowest high level of ph0, ph4, ph2 and ph6 less the highest level of each at which its own first-stage node (xbuf.b0, b4, b2, b6) falls through VDD/2 |
| `demux_errors` | checks | Failed checks over the five streams |
| `demux_bits_checked` | bits | Bits checked over the five streams |
| `demux_STREAM_isolated_zeros`, `_ones` | bits | Isolated bits checked in each stream |
| `demux_isolated_zeros_min`, `demux_isolated_ones_min` | bits | Least of the five streams |
| `clock_step_ps` | ps | Largest time step of the transient |
| `clock_cpu_s` | s | CPU time of the ngspice runs, the operating point's included |

## Rows

| Row | Figure | Limit |
|---|---|---|
| `clock_duty_low` | `clock.duty_min_pct` | at least 47% |
| `clock_duty_high` | `clock.duty_max_pct` | at most 53% |
| `demux_errors` | `clock.demux_errors` | 0 |

All three are held at every corner of `signoff/rx_lane.toml`.

## Results

Every figure below is from the schematic, at the lane's codes and a 2 ps maximum step, in the records `doc/runs/clock_CORNER.txt` of commit f826c83. ff_hot runs at estimated codes outside CI (see Running).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Band, fine | 19, 113 | 28, 161 | 27, 140 | 5, 133 | 5, 101 |
| `clock_ghz` | 4.002 | 4.003 | 4.002 | 4.002 | 4.009 |
| `duty_min_pct` | 50.03 | 49.31 | 49.56 | 50.54 | 50.56 |
| `duty_max_pct` | 50.27 | 49.58 | 49.71 | 50.78 | 50.83 |
| `overlap_ps` | 0.78 | 0.00 | 0.00 | 3.28 | 3.47 |
| `quad_error_ps` | 0.44 | 0.69 | 0.33 | 0.35 | 0.43 |
| `err_skew_ps` | -0.80 | -1.08 | -0.57 | -0.62 | -0.60 |
| `headroom_mv` | 115.2 | 166.2 | 115.5 | 86.7 | 118.3 |
| `demux_errors` | 0 | 0 | 0 | 0 | 0 |
| `demux_bits_checked` | 169 | 169 | 169 | 169 | 169 |
| `demux_isolated_zeros_min`, `_ones_min` | 2, 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 |
| `clock_cpu_s` | 969.0 | 934.3 | 1008.6 | 1064.6 | 946.6 |
| Record `cpu_s` | 973.0 | 938.1 | 1012.6 | 1068.6 | 950.5 |

At ff_hot the estimated codes ran the ring at 4.009 GHz, within 0.3% of 4 GHz, and every row held there too.

## Running

Run one corner while you work:

    signoff sim signoff/rx_lane.toml clock --corner tt --out build/try/clock_tt

Record a run into `doc/runs/clock_CORNER.txt` with `bash tools/record.sh clock CORNER [LABEL]`. Commit first, because the record names the commit and marks a tree with uncommitted changes. To run the bench once at ff, 0.735 V and 125 C, outside CI, use `make clock-hot`, which records `doc/runs/clock_ff_hot.txt` from `bench/clock/hot.toml`. The lane has no codes of that corner, so its line in `bench/clock/codes.txt` is an estimate from the vco bench's drift (see the note on the fine code at ff_hot), and `clock_ghz` shows how close it came.

| Setting | Default | Effect |
|---|---|---|
| `CLOCK_WORDS` | 12 | Words checked after the first word; the transient runs to this count plus 1.2 ns |
| `CLOCK_MAX_STEP` | 2p | Largest time step of the transient, in ps |
| `CLOCK_CODES` | `bench/clock/codes.txt` | Codes file |

## Operating point

The deck skips gmin stepping, as the lane does. If the transient finds no operating point of its own, the bench solves an `op` alone with gmin stepping, and runs the transient again with that solution as nodesets. The log of the first try is kept as `ngspice_first.log`. This was needed at ss_cold at the earlier fine code of 119. At the present codes every corner found its own operating point, so none of the records above used the restart.

## Time step

The transient runs with a 2 ps maximum step at every corner. With 4 ps it stopped with a collapsed step at tt (9.46 ns) and at ff_cold (0.147 ns), and with 3 ps at ff_cold (1.58 ns). Only ss_cold ran through at 4 ps (`doc/runs/clock_ss_cold_step4p.txt`), where every duty came out 0.24 to 0.28 points higher than in the 2 ps record, the ring 0.4% slower (3.986 against 4.002 GHz), the overlap 0.11 ps against 0.005 ps and the headroom 1.5 mV higher. The note on the clock bench time step has the details.

## Budget

The bench is planned to cost at most 3 CPU minutes (180 CPU s) a corner, and it does not. The records took 938 to 1069 CPU s a corner at 2 ps (record `cpu_s`, which adds signoff's own work to `clock_cpu_s`). The deck holds 3,053 BSIM-CMG transistors (770 of them in the stream generators and 930 in the demux), and every one is evaluated at every Newton iteration. In ngspice's statistics of a 4 ns trial at tt, which was not recorded, the model load took 91% of the CPU time, every step was at the 2 ps maximum, and each took 4 iterations on average.

The run was shortened from 14 ns to 13.2 ns, about 6% of its length, by checking from the second word on and ending the transient 0.56 ns after the last word is read. No solver option and no tolerance was changed. A 4 ps step cut the CPU time by 42% at ss_cold (585 against 1009 CPU s in `clock_cpu_s`), but it collapsed at two of the four corners (see Time step). In trials that were not recorded, a looser `abstol` and `vntol` (1e-10 A and 1e-5 V) kept the same 4 iterations a point at 2 ps, 1e-9 A and 1e-4 V did not stop the collapse at tt at 4 ps, and a 10 Mohm `rshunt` lost the operating point.

The records ran on a shared machine with 8 cores, beside lane, model and vco runs of other branches. The load average was between 2 and 11 during the records, with 1 to 12 ngspice runs at once, so the same bench on an idle machine should take less. The earlier 2 ps bench took 1060 to 1124 CPU s for 15.6 ns under a load of 9 to 18 (`doc/runs/clock_tt_before.txt`, `doc/runs/clock_ff_cold_before.txt`).

## Kept records

| Record | What it shows |
|---|---|
| `clock_tt_before`, `clock_ff_cold_before` | The clock path before the clkbuf first stage that decides on a complementary ring pair and the demux flop with local complements, at 60.7 to 65.4% duty (see the note on clock duty and demux zeros) |
| `clock_tt_step3p` | tt at 3 ps on commit 887e802, at the earlier codes (band 18, fine 128) |
| `clock_ff_cold_step3p` | The 3 ps step collapsing at ff_cold at 6.41 ns on commit a72935a |
| `clock_ss_cold_gminsteps0`, `clock_ss_cold_gminsteps` | ss_cold finding no operating point, without and with gmin stepping in the transient (see the note on the clock bench operating point at ss_cold) |
| `clock_ss_cold_step4p` | ss_cold running through at 4 ps on the present circuits |
