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

The error stream carries one bit a word, so it sets the length of the run. Its first generator bit reaches the demux word read at about 1.6 ns, the second word, and the first checked word holds its second bit. Seven bits of history then end just before the run 1010101, which gives 2 isolated zeros and 2 isolated ones within 12 words. With one ck_err edge more or less before the first checked word, 12 words still hold 2 of each. A 3-bit generator (x^3 + x^2 + 1, period 1110010) has only 3 bits of history but one isolated zero and one isolated one in each period of 7, so it would need 13 to 15 words for the same count, and it is not used. The data and edge streams carry 4 bits a word and hold 3 isolated zeros and 4 isolated ones in the same 12 words at tt.

A generator's output changes after one inverter, a transmission gate and the 2-fin output inverter, which is 29.8 ps after its clock edge at tt and 22.6 ps at ff_cold. A slicer with the stand-in's 100 mVppd input and its SR latch gives q 28.6 ps after the edge at tt and 21.1 ps at ff_cold (qe and sqe against ck0 in the runs below). The generator is about 1 ps slower on average but steadier, with a spread of 5 ps against the slicer's 9 ps. A slicer near the eye's edge is slower still, so the lane gives the demux's first flop more hold and less set-up than this bench does. The two inverters of each generator add 4 fins of gate to its clock, which is small against the slicers, demux and phase detector on that clock.

## Checks

The demux words are read 0.5 ns after each rising edge of clk1g, one word an edge, with the oldest bit in the lowest index. Each stream is rebuilt from its four lines (errq gives one bit a word) after the first 2 start-up words. Each bit from the eighth on is checked against the XOR of the bits 6 and 7 before it in its own stream. A bit read wrong therefore fails up to three checks. The check is done by `build/meas/demux_check` (library `meas/lib/stream_check.cpp`).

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
| `clock_cpu_s` | s | CPU time of the ngspice run |

## Rows

| Row | Figure | Limit |
|---|---|---|
| `clock_duty_low` | `clock.duty_min_pct` | at least 47% |
| `clock_duty_high` | `clock.duty_max_pct` | at most 53% |
| `demux_errors` | `clock.demux_errors` | 0 |

All three are held at every corner of `signoff/rx_lane.toml`.

## Running

Run one corner while you work:

    signoff sim signoff/rx_lane.toml clock --corner tt --out build/try/clock_tt

Record a run into `doc/runs/clock_CORNER.txt` with `bash tools/record.sh clock CORNER [LABEL]`. To run the bench once at ff, 0.735 V and 125 C, outside CI, use `make clock-hot`, which records `doc/runs/clock_ff_hot.txt` from `bench/clock/hot.toml`. The fine code of that corner is an estimate from the vco bench's drift figures, and the bench prints the frequency it reached.

| Setting | Default | Effect |
|---|---|---|
| `CLOCK_WORDS` | 12 | Words checked after the 2 start-up words; the transient runs to this count plus 2 ns |
| `CLOCK_MAX_STEP` | 2p | Largest time step of the transient |
| `CLOCK_CODES` | `bench/clock/codes.txt` | Codes file |

## Operating point

The deck skips gmin stepping, as the lane does. If the transient finds no operating point of its own (at ss_cold it does not), the bench solves an `op` alone with gmin stepping, and runs the transient again with that solution as nodesets. The log of the first try is kept as `ngspice_first.log`.

## Budget

The bench is meant to cost at most 3 CPU minutes a corner, and it does not on a loaded machine. It simulates 14 ns (2 start-up words and 12 checked words) with a 2 ps maximum step. A 3 ps step cost 672.6 CPU s at tt (`doc/runs/clock_tt_step3p.txt`, about 48 CPU s a simulated ns) but collapsed at ff_cold, and a 4 ps step collapsed at tt. The CPU seconds of each corner at 2 ps are in its record under `doc/runs`. Every run shared eight cores with other lane, model and clock-path runs at a load average of 9 to 18. The earlier bench, at 15.6 ns and 2 ps, took 1060 to 1124 CPU s under a similar load. The same kind of load stretched `bench/blocks/clk_path.sp` from 14 to about 60 CPU s a ns, so an unloaded machine should take about a quarter of the recorded figures.

Halving the step from 3 ps to 1.5 ps at tt moved every duty by 0.15 to 0.18 points (50.13 to 50.39% against 49.98 to 50.22%) and left demux_errors at 0, at 1240 CPU s. The time-out of the `[[bench]]` entry is 60 minutes of wall clock.
