# Logic bench on Icarus 12 and Verilator 5.032

Run with the Debian packages of Icarus 12 and Verilator 5.032 in place of Icarus 13 and Verilator 5.046, the logic bench failed to build. Icarus 12 rejects a label on an assertion and the `break` statement, and Verilator 5.032 does not know `--no-sched-zero-delay`.

Each assertion now sits in a named block that carries its name, the testbench loops end on a flag in their condition, and the Verilator build of the testbenches uses `-Wno-fatal` for the variable clock delays of `tb_freq_acq`. The bench now passes with both pairs of tools.
