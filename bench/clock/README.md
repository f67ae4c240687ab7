# Clock-path bench

The clock bench runs the lane's clock path on transistors and feeds the demux from the clocks that path makes. One ngspice transient holds the real `bias`, `vco`, `idac`, `clkbuf`, `clkdiv`, `demux` and `cp`, 1,466 BSIM-CMG transistors in all. Every other block that the lane hangs on the clocks (the four data and edge slicers, `err_slicer` and `bbpd`) is replaced by its load on each clock net, measured from the full deck at the same corner, and the five demux inputs come from XSPICE stream generators. Every joining net carries 0.15 fF times cscale of wire load, and the demux outputs carry the logic's 1 fF, as in the lane bench.

The VCO runs at the band and fine codes that the lane trained at the same corner, read from `bench/clock/codes.txt` (one line a corner). A corner without a line fails the bench. The charge pump stays in the tracking gear for its bias current into the VCO, and its votes are held idle because the phase detector is not in the deck. The frequency the bench ran at is printed as `clock_ghz`.

## Decks

`CLOCK_LOADS` selects the deck:

| Setting | Streams | Clock loads | Use |
|---|---|---|---|
| `table` (default) | XSPICE generators | one capacitor per clock net from `bench/clock/loads.txt` | CI and every record of the rows |
| `full` | transistor generators | the four slicers, `err_slicer`, `dfe_sel`, `bbpd` and `cp` as wired in the lane, on the summer stand-in | reference runs outside CI, the deck of commit f826c83 |
| `measure` | transistor generators | as `full`, with a current probe in series with the loads of each clock | 6 ns runs that `make clock-loads` turns into the load table |

In the full deck the slicers see the summer stand-in of `bench/blocks/clk_path.sp` (100 mVppd toggling every 1 ns), their q outputs are left on wire load alone, and `dfe_sel` hangs on their rz outputs. `dfe_sel` and `cp` have no clock input, so the table deck drops `dfe_sel` with the slicers and keeps `cp`.

## Clock loads

Each load in the table is the charge drawn through the probe of one clock net per edge, over VDD. Every edge owns the time from halfway after the crossing before it to halfway before the crossing after it, so the charge includes the kick-back of the load blocks' internal nodes. The runs use the full deck with transistor generators, whose two-inverter clock input is part of the load. The charges per rising and falling edge agree within 0.5% at every corner, so one linear capacitor per net carries them.

`make clock-loads` runs `tools/clock_loads.sh`, which runs the measuring deck at tt, ss_hot, ss_cold, ff_cold and ff_hot (three at a time, ff_hot from `bench/clock/hot.toml`) into `build/clock_loads/` and writes the table. `bash tools/clock_loads.sh CORNER...` runs some corners only and rebuilds the table from every corner found in `build/clock_loads/`. Run it again after any change to the slicers, `err_slicer`, `bbpd`, the clkbuf drivers or the codes, and commit the table with the change. Each line names the commit it was measured on. The model's clock decks read the same table through `bench/model/clock_loads.sh` (`doc/model.md`), so a new table also moves the model's `ck_err` skew.

The bench reads the table through `clock_loads` in `bench/clock/loads.sh`, which any other deck that needs the same loads can source. `clock_loads FILE CORNER` prints the corner's six values on one line (slicer clock to q, then the five loads). It fails with a message when the file is missing, when the corner has no line or more than one (text after `#` does not count), when the line does not hold exactly six values, or when a value is not a plain decimal number. `make loads-check` (part of `make test`) runs `tests/loads_check.sh`, which feeds the reader and the bench one faulty table for each of these cases (see `tests/cases/README.md`).

| Corner | Slicer clock to q, ps | ck0, fF | ck90, fF | ck180, fF | ck270, fF | ck_err, fF |
|---|---|---|---|---|---|---|
| tt | 27.24 | 2.021 | 1.186 | 2.015 | 1.186 | 0.775 |
| ss_hot | 38.24 | 1.800 | 1.054 | 1.801 | 1.054 | 0.693 |
| ss_cold | 34.96 | 1.754 | 1.023 | 1.749 | 1.023 | 0.664 |
| ff_cold | 20.06 | 2.349 | 1.387 | 2.345 | 1.385 | 0.910 |
| ff_hot | 22.30 | 2.392 | 1.413 | 2.387 | 1.413 | 0.933 |

The same runs give the slicers' clock to q (`clock_slicer_q_ps`), the mean delay from each slicer clock crossing VDD/2 to the next crossing of its q output (20 crossings of sqe, sqx, sqo and sqy from 1 ns to 6 ns, schematic). The stream generators launch with that delay. The earlier figures of 29.8 ps at tt and 21.6 ps at ff_cold came from sqe and sqo alone over the whole of the full records.

## Stream generators

Each demux input comes from its own PRBS7 generator (x^7 + x^6 + 1), clocked by that stream's clock:

| Stream | Demux input | Clock | Demux outputs |
|---|---|---|---|
| even data | qe | ck0 | dout0 to dout3 |
| odd data | qo | ck180 | dout4 to dout7 |
| first edge | qx | ck90 | dout8 to dout11 |
| second edge | qy | ck270 | dout12 to dout15 |
| error | qerr | ck_err | errq |

The default generator is seven XSPICE `d_dff` flops and a `d_xor`. An `adc_bridge` at VDD/2 takes the stream's own clock, and a `dac_bridge` with a 20 ps linear ramp drives a B source that scales it by the supply, so the output follows vdd through source stepping. The flop delay is set from the corner's slicer clock to q in the load table, less half the ramp and 3 ps that the bridges were seen to add at a 2 ps step, and the bench prints the launch delay it got as `stream_q_ps`. At the 2 ps step that came within 0.1 ps of the slicer's delay at tt and ff_cold (27.19 ps against 27.24 ps, and 19.97 ps against 20.06 ps, runs on commit c9547c2 that were not recorded). At the bench's 3 ps step it is 0.4 to 0.5 ps longer (see Results). Note that ngspice cuts `trtol` to 1 whenever a deck holds XSPICE devices. The deck sets `xtrtol` to 7, so the analog time steps are chosen as in the full deck.

The full deck keeps the transistor generator of commit f826c83. It is seven copies of the demux's static flop, which holds q = 1 while en is low, and one XOR gate, with the complement clock made locally from two inverters on its own clock input. Four of the seven flops store the complement of their bit. Both generators of the data and edge streams start from the state 1001100 (oldest first) and open with the alternating run 1010101 of PRBS7, so both give those demux inputs the same bits.

The error stream carries one bit a word, so it sets the length of the run. Its generator holds its state while en is low, and the first bit of that state reaches the demux word read at about 1.65 ns, the second word. The state is known, so the error stream is checked from that first bit against the PRBS7 sequence that starts with it (see Checks). The XSPICE error generator starts at 1010101, whose second to fifth bits are 2 isolated zeros and 2 isolated ones, so 6 checked words hold the minimum. The transistor error generator starts at 1001100 like the others, which has no isolated bit, and reaches 2 of each only with the run 1010101 that follows, in 12 words, so the full and measuring decks keep 12 words. A self-synchronising check would spend the first 7 bits as history and need 12 words on either generator. The data and edge streams carry 4 bits a word and hold 3 isolated zeros and 3 isolated ones in 6 words (4 and 6 in 12).

The transistor generator's output changed on average 33.3 ps after its clock edge at tt and 25.0 ps at ff_cold, measured as qe against ck0 in the waveforms of the full records (`doc/runs/clock_tt_full.txt`, `doc/runs/clock_ff_cold_full.txt`). It was 5 to 6 ps slower than the slicer but steadier. The XSPICE generator launches every bit at the slicer's mean delay, apart from up to one time step of lag in the clock bridge, so the demux's first flop sees the lane's mean set-up and hold but none of the slicer's spread. A slicer near the eye's edge is slower still.

## Checks

The demux words are read 0.5 ns after each rising edge of clk1g, one word an edge, with the oldest bit in the lowest index. Each stream is rebuilt from its four lines (errq gives one bit a word) after the first word, which clk1g makes as en releases the divider. In the data and edge streams each bit from the eighth on is checked against the XOR of the bits 6 and 7 before it in its own stream, so a bit read wrong fails up to three checks. The error stream is checked from its first bit against the sequence of its generator's state (`--error-seed`), so a bit read wrong fails one check, and a stream that arrives a word early or late fails most of them. The check is done by `build/meas/demux_check` (library `meas/lib/stream_check.cpp`).

A stream stuck at 0 passes the feedback check, so every stream must also carry at least 2 isolated zeros and 2 isolated ones among its checked bits, or the bench fails.

The minimum holds on the XSPICE streams too. With `CLOCK_WORDS=5` on the table deck at tt (`doc/runs/clock_tt_words5.txt`, commit 0403480), 57 bits were checked over the five streams, the error stream held 2 isolated zeros and 1 isolated one, and the bench failed with no value for any row. Before the error stream was seeded, `CLOCK_WORDS=9` failed the same way (commit f841213, a run that was not recorded).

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
| `stream_q_ps` | ps | Mean delay from each stream's clock crossing VDD/2 to its demux input crossing VDD/2 |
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

Every figure below is from the schematic, at the lane's codes, on the table deck at a 3 ps maximum step with 6 checked words, in the records `doc/runs/clock_CORNER.txt`, tt and ff_cold of commit e8a0d42 and ss_hot and ss_cold of commit 7d12e1d, which carry the same bench. ff_hot runs at estimated codes outside CI (see Running), and its column is the record `doc/runs/clock_ff_hot.txt` of commit 0403480, the same bench.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Band, fine | 19, 113 | 28, 161 | 27, 140 | 5, 133 | 5, 101 |
| `clock_ghz` | 4.002 | 3.999 | 3.998 | 3.999 | 4.008 |
| `duty_min_pct` | 50.12 | 49.40 | 49.60 | 50.59 | 50.68 |
| `duty_max_pct` | 50.38 | 49.66 | 49.78 | 50.85 | 50.93 |
| `overlap_ps` | 1.25 | 0.00 | 0.00 | 3.61 | 4.00 |
| `quad_error_ps` | 0.53 | 0.72 | 0.34 | 0.45 | 0.46 |
| `err_skew_ps` | -0.58 | -0.66 | -0.35 | -0.50 | -0.43 |
| `headroom_mv` | 116.5 | 168.6 | 118.3 | 88.8 | 120.1 |
| `stream_q_ps` | 27.74 | 38.79 | 35.34 | 20.44 | 22.82 |
| `demux_errors` | 0 | 0 | 0 | 0 | 0 |
| `demux_bits_checked` | 74 | 74 | 74 | 74 | 74 |
| `demux_isolated_zeros_min`, `_ones_min` | 2, 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 |
| `clock_cpu_s` | 173.0 | 162.8 | 154.9 | 188.8 | 159.8 |
| Record `cpu_s` | 175.1 | 165.2 | 157.2 | 190.8 | 162.1 |
| Record `exit_status` | 0 | 0 | 0 | 0 | 0 |

The error stream had no failed check at any corner, so its first bit is in the second word at each of them. The records of the 12.9 ns run with 12 checked words before it (tt and ss_hot of commit 9b7fe99, ss_cold and ff_cold of commit 5a8e9ca, in the history of the same files) differ from these by 0.018 points or less in every duty, 0.074 ps or less in the overlap, 0.038 ps or less in the quadrature error, 0.16 mV or less in the headroom and 0.12 ps or less in the stream delay. They checked 169 bits, 12 words of every line, with the same least counts of isolated zeros and ones. The shorter run was accepted on a change of at most 0.05 points in each duty, 0.1 ps in the overlap and the quadrature error and 0.5 mV in the headroom.

## Table deck against the full deck

The table deck was accepted against the full records of commit f826c83 at tt and ff_cold. Each duty had to stay within 0.3 points, the overlap within 1 ps and the quadrature error within 0.5 ps, with no demux error and the same bits checked and isolated bits in every stream.

Full is `doc/runs/clock_CORNER_full.txt` (full deck, 2 ps, commit f826c83), and table is the record `doc/runs/clock_CORNER.txt` of commit 73fe7c6 (table deck, 3 ps, 13.2 ns), both from the schematic.

| Figure | tt full | tt table | Change | ff_cold full | ff_cold table | Change |
|---|---|---|---|---|---|---|
| `duty_ck0_pct` | 50.03 | 50.12 | +0.09 | 50.54 | 50.57 | +0.03 |
| `duty_ck90_pct` | 50.25 | 50.35 | +0.11 | 50.77 | 50.84 | +0.07 |
| `duty_ck180_pct` | 50.27 | 50.38 | +0.11 | 50.78 | 50.84 | +0.07 |
| `duty_ck270_pct` | 50.24 | 50.35 | +0.12 | 50.74 | 50.82 | +0.07 |
| `overlap_ps` | 0.78 | 1.24 | +0.46 | 3.28 | 3.53 | +0.25 |
| `quad_error_ps` | 0.44 | 0.52 | +0.08 | 0.35 | 0.49 | +0.14 |
| `demux_errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| `demux_bits_checked` | 169 | 169 | 0 | 169 | 169 | 0 |
| `demux_isolated_zeros_min` | 2 | 2 | 0 | 2 | 2 | 0 |
| `demux_isolated_ones_min` | 2 | 2 | 0 | 2 | 2 | 0 |
| `clock_cpu_s` | 969.0 | 253.5 | -715.5 | 1064.6 | 321.3 | -743.3 |

Every stream kept its own isolated zeros and ones (4 and 6 in each data and edge stream, 2 and 2 in the error stream).

The table deck at 2 ps came closer still (runs at tt and ff_cold on commit c9547c2, not recorded): every duty within 0.03 points, the overlap within 0.10 ps and the quadrature error within 0.04 ps, at 463 and 477 CPU s. The 3 ps step moves the duties up by 0.03 to 0.12 points and the overlap up by 0.25 to 0.46 ps, as the 4 ps step did at ss_cold on the full deck. At 2 ps `clock_ghz` rose by 0.14%, because the idle charge pump no longer takes the phase detector's votes. `err_skew_ps` moved by up to 0.4 ps and is not a row.

A 4 ps step on the table deck ran through at tt (commit c9547c2, not recorded) in 273 CPU s, but the overlap grew from 0.78 to 1.91 ps, beyond the acceptance, and the largest duty rose from 50.27 to 50.51%, so the bench stays at 3 ps.

## Running

Run one corner while you work:

    signoff sim signoff/rx_lane.toml clock --corner tt --out build/try/clock_tt

Record a run into `doc/runs/clock_CORNER.txt` with `bash tools/record.sh clock CORNER [LABEL]`. Commit first, because the record names the commit and marks a tree with uncommitted changes. To run the bench once at ff, 0.735 V and 125 C, outside CI, use `make clock-hot`, which records `doc/runs/clock_ff_hot.txt` from `bench/clock/hot.toml`. The lane has no codes of that corner, so its line in `bench/clock/codes.txt` is an estimate from the vco bench's drift (see the note on the fine code at ff_hot), and `clock_ghz` shows how close it came.

For a reference run on the full deck, record it with a label, for example `CLOCK_LOADS=full bash tools/record.sh clock tt full`. The full deck costs about twice the table deck's CPU time at the same step and four times at its own 2 ps step. A run of `CLOCK_LOADS=full` at tt on commit f841213, which was not recorded, gave every duty, the overlap and the quadrature error of `clock_tt_full` to within 1e-5 in 853.4 CPU s.

| Setting | Default | Effect |
|---|---|---|
| `CLOCK_LOADS` | `table` | Deck, `table`, `full` or `measure` (see Decks) |
| `CLOCK_LOAD_TABLE` | `bench/clock/loads.txt` | Load table |
| `CLOCK_WORDS` | 6 on `table`, 12 otherwise | Words checked after the first word; the transient runs to this count plus 0.75 ns |
| `CLOCK_MAX_STEP` | 3p on `table`, 2p otherwise | Largest time step of the transient, in ps |
| `CLOCK_CODES` | `bench/clock/codes.txt` | Codes file |

## Operating point

The deck skips gmin stepping, as the lane does. The table deck's transient finds no operating point of its own at any corner, while its `op` converges in source stepping in about 2 CPU s (see the note on the clock bench operating point with XSPICE streams). The bench therefore solves the table deck's `op` alone first, with the deck's own options and then, if that fails, with gmin stepping, and runs the transient with that solution as nodesets. The full and measuring decks try their transient first and take the same path only when it finds no operating point. The logs of the first tries are kept as `ngspice_first.log` and `op_first.log`. On the full deck this was needed at ss_cold at the earlier fine code of 119, and none of the full records used it.

## Time step

The table deck runs with a 3 ps maximum step and the full deck with 2 ps. On the full deck, 4 ps stopped with a collapsed step at tt (9.46 ns) and at ff_cold (0.147 ns), and 3 ps at ff_cold (1.58 ns), after singular matrices in flops of the stream generators, demux and phase detector. Only ss_cold ran through at 4 ps (`doc/runs/clock_ss_cold_step4p.txt`), where every duty came out 0.24 to 0.28 points higher than in the 2 ps record. The table deck, which holds none of those generator and phase detector flops, ran through at 3 ps at every corner and at 4 ps at tt. The note on the clock bench time step has the details.

## Budget

The bench is planned to cost at most 3 CPU minutes (180 CPU s) a corner. Its records took 157 to 191 CPU s a corner (record `cpu_s`, which adds signoff's own work to `clock_cpu_s`), on 8 cores shared with runs of other branches at a load average of 5 to 12, so it meets the plan at tt, ss_hot and ss_cold and not at ff_cold. The 12.9 ns run before it took 280 to 348 CPU s in its records at a load average of 3 to 7, and 357.3 CPU s at tt on commit c057409 beside the records above (`doc/runs/clock_tt_base.txt`), and the full deck 938 to 1069 CPU s in the records of commit f826c83.

The table deck holds 1,466 of the full deck's 3,053 BSIM-CMG transistors, and the demux's 930 are the largest part of it. The transient of 13.2 ns at tt took 4,721 time points (4,205 of them at the 3 ps step) and 4.07 Newton iterations a point, and loading the devices took 92% of its CPU time (a run on commit 1506155 that was not recorded), so the cost follows the transistor count and the number of time points. Removing the stream generators and the clock loads halved the CPU time at 2 ps (463 against 969 CPU s at tt in `clock_cpu_s`), and the 3 ps step took off about 45% more (253.5 CPU s at tt). No solver option and no tolerance was changed. In earlier trials on the full deck that were not recorded, a looser `abstol` and `vntol` (1e-10 A and 1e-5 V) kept the same 4 iterations a point at 2 ps, and a 10 Mohm `rshunt` lost the operating point, and on the vco deck a looser `reltol` did not cut the iterations either (see the vco bench's README).

The table deck's `op` is solved alone at once, which saves the failed try of the transient's own operating point (about 4 CPU s at tt). The length of the run is set by the error stream, which carries one bit a word. Checked from its generator's known state, it needs 6 words for 2 isolated zeros and 2 isolated ones, where the self-synchronising check needed 12 (see Stream generators), and the run ends 0.75 ns after the last word's count. The transient is 6.75 ns instead of 12.9 ns, and the bench takes about half the CPU time (see the note on the clock bench CPU). The first word starts about 0.19 ns after en, so no start-up time is left to cut. In a 6.9 ns run at ff_cold (commit 5eb8620, before the end was moved to 0.75 ns), 381 of 2,564 time points were shorter than the 3 ps step, most of them in the runs of 0.06 to 1.92 ps that follow each of the 43 output edges of the stream bridges.

## Kept records

| Record | What it shows |
|---|---|
| `clock_tt_base` | The 12.9 ns run with 12 checked words at tt on commit c057409, beside the records of the 6.75 ns run (357.3 CPU s) |
| `clock_tt_words5` | The table deck at tt with 5 checked words, failing on the error stream's isolated ones |
| `clock_CORNER_full` | The full deck at tt, ss_hot, ss_cold, ff_cold and ff_hot at 2 ps on commit f826c83, the reference of the table deck (938 to 1069 CPU s a corner in record `cpu_s`) |
| `clock_tt_before`, `clock_ff_cold_before` | The clock path before the clkbuf first stage that decides on a complementary ring pair and the demux flop with local complements, at 60.7 to 65.4% duty (see the note on clock duty and demux zeros) |
| `clock_tt_step3p` | tt at 3 ps on commit 887e802, at the earlier codes (band 18, fine 128) |
| `clock_ff_cold_step3p` | The 3 ps step collapsing at ff_cold at 6.41 ns on commit a72935a, full deck |
| `clock_ss_cold_gminsteps0`, `clock_ss_cold_gminsteps` | ss_cold finding no operating point, without and with gmin stepping in the transient (see the note on the clock bench operating point at ss_cold) |
| `clock_ss_cold_step4p` | ss_cold running through at 4 ps on the full deck |
