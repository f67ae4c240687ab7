# CPU of the logic bench and of the build

The logic bench took 275 to 293 CPU s in its records, against 180 s planned, and CI runs it twice (the specification and the fault `freq_acq_farther_band.patch`). Every step of the bench was timed with `/usr/bin/time` on commit b497bf4, in a scratch folder and not recorded, on 8 cores shared with other benches at a load average of about 6.

| Step | CPU s |
|---|---|
| Verilator lint | 0.6 |
| Reset test in Icarus, build and run | 5.2 |
| Verilator build of `tb_all` | 88.2 |
| Verilator run of `tb_all` | 10.3 |
| Icarus builds of the eight testbenches | 0.2 |
| Icarus runs (cdr_int 25.2, eq_search 25.1, offset_cal 18.0, freq_acq 16.9, the other four 6.0) | 91.2 |
| Closed loop on the link model | 74.7 |
| Total | 270.4 |

## Cause and fix

Verilator unrolled the loops of the module testbenches and inlined their model functions (`iir_cursor` and `model_edge` of `tb_eq_search`, the band and ring frequencies of `tb_freq_acq`) into every pass, so the build wrote 11.1 MB of C++. With `--unroll-count 1` it writes 3.1 MB. The build took 69.0 CPU s and the run 12.7 s at a load average of about 10. Every log of the bench (lint, reset, the Verilator and Icarus testbenches and the closed loop) was equal to that of the old bench line for line, apart from Verilator's own report lines, with 499 module checks and 93 closed-loop checks.

Of the 69 s that remain, the compiler takes 39.5 s for the generated C++, 15.8 s for Verilator's runtime library (`verilated.cpp`, the thread and timing files) and 11.2 s for its two precompiled headers, and Verilator itself about 3 s. The runtime library is built again in each run, because the bench shares nothing with the model build.

## Tried and dropped

| Change | Build CPU s | Run CPU s |
|---|---|---|
| `OPT_FAST`, `OPT_SLOW` and `OPT_GLOBAL` at `-O0`, loops unrolled | 71.6 | 69.0 |
| `OPT_FAST` and `OPT_GLOBAL` at `-O1`, `OPT_SLOW` at `-O0`, loops unrolled | 94.5 | 10.6 |
| `OPT_GLOBAL` at `-O0`, loops rolled | 74.8 | 30.4 |
| One C++ file (`VM_PARALLEL_BUILDS=0`), loops rolled | 71.6 | 13.7 |

The C++ level hardly changes the build, since most of it is parsing, and `-O0` slows the run by more than it saves. The Icarus builds already run once each. Moving `Response::at` of the model into its header took the closed loop from 73.9 to 69.6 CPU s, both run at once with equal output, too little to change the model for.

## Results

The bench took 265.0 CPU s in `doc/runs/logic_tt.txt` (commit 92badcd, load average about 10), so it still misses 180 s. Most of what is left is the Icarus runs and the closed loop, which were not changed.

The fresh serial build that CI runs (`make all`) took 303.6 CPU s on commit b497bf4, not recorded: 199.8 s for the measurement tools, of which 93.6 s were their unit tests, 63.0 s the 22 tools and 48.7 s the library, then 24.5 s for the Verilated `rx_ctrl`, 24.5 s for the model library, 20.3 s for the loop tools and 34.5 s for the model tools and unit tests. The optimisation level of the unit tests was not changed.

With `freq_acq_farther_band.patch` applied in a copy of commit 92badcd and the model built there, the bench still missed `logic_modules`, with 30 module failures and 8 closed-loop failures (a `signoff sim` run at tt, not recorded).
