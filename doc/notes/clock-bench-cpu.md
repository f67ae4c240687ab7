# Clock bench CPU

## What was seen

The clock bench took 280 to 348 CPU s a corner in its records and 327 to 349 s in the CI run of commit 8e24a2d, against the 180 s planned for a block bench. On commit c057409 it took 357.3 CPU s at tt beside other runs (`doc/runs/clock_tt_base.txt`, schematic). Its 12.9 ns transient holds 1,466 transistors at a 3 ps step, and its cost follows the simulated time.

## Cause

The run was as long as the error stream needed. That stream carries one bit a word, and the self-synchronising check spent its first 7 bits as history. Its generator started at 1001100, which has no isolated bit, so 2 isolated zeros and 2 isolated ones came only with the run 1010101 that follows, in the 12th word.

## Fix

- The error generator's state at en is known, and the demux word that holds its first bit is fixed by the divider, so `demux_check --error-seed` checks the error stream from that bit against the PRBS7 sequence of the state. A bit read wrong fails one check, and a stream a word early or late fails about half of them. The data and edge streams keep the self-synchronising check.
- The XSPICE error generator of the table deck starts at 1010101, whose second to fifth bits are isolated, so 6 checked words hold 2 isolated zeros and 2 isolated ones. The data and edge streams still start at 1001100 and hold 3 of each in 6 words.
- The run ends 0.75 ns after the last word's count instead of 0.9 ns, which covers a ring 1.5% slow. The trained codes put every corner within 0.3% of 4 GHz.

The transient is 6.75 ns instead of 12.9 ns. The full and measuring decks are unchanged (their transistor generators start at 1001100, so they keep 12 words and take the seeded check with that state), and the clock-load table stands. Both decks as the new script writes them at tt are the same text as before apart from their include paths. The full deck was not run with the seeded check.

## Result

Before is the records of commits 9b7fe99 (tt, ss_hot) and 5a8e9ca (ss_cold, ff_cold), and after is the records `doc/runs/clock_CORNER.txt` of commits e8a0d42 (tt, ff_cold) and 7d12e1d (ss_hot, ss_cold), which carry the same bench, all on the schematic.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Record `cpu_s`, before | 293.2 | 279.7 | 301.1 | 348.0 |
| Record `cpu_s`, after | 175.1 | 165.2 | 157.2 | 190.8 |
| Largest change of a duty, points | 0.007 | 0.007 | 0.009 | 0.018 |
| Change of `overlap_ps` | 0.012 | 0.000 | -0.004 | 0.074 |
| Change of `quad_error_ps` | 0.007 | 0.016 | 0.029 | -0.038 |
| Change of `headroom_mv` | 0.05 | 0.01 | 0.16 | 0.06 |
| `demux_errors` | 0 | 0 | 0 | 0 |
| `demux_bits_checked` | 74 | 74 | 74 | 74 |

Each figure had to stay within 0.05 points of duty, 0.1 ps of overlap and quadrature error and 0.5 mV of headroom. The error stream had no failed check at any corner, nor at ff, 0.735 V and 125 C (`doc/runs/clock_ff_hot.txt`), so its first bit is in the second word at each of them. The records before were made on a machine at a load average of 3 to 7 and those after at 5 to 12. At tt the bench of commit c057409 and this one took 357.3 and 175.1 CPU s on the same machine, 51% less.

The bench checks 74 bits over the five streams instead of 169, 6 words of each line instead of 12, with the same minimum of isolated zeros and ones in every stream. With 5 words it fails on the error stream's single isolated one (`doc/runs/clock_tt_words5.txt`). It now meets 180 CPU s a corner at tt, ss_hot and ss_cold but not at ff_cold (190.8 s), on a loaded machine. At ff_cold 381 of the 2,564 time points of a 6.9 ns run (commit 5eb8620) were shorter than the 3 ps step, most of them in the runs of 0.06 to 1.92 ps after the 43 breakpoints that the stream bridges set at their output edges.
