# roadreach-retimer

roadreach-retimer is the receive lane of a retimer for the host-facing electrical input of a pluggable optical module. It takes 8 Gb/s NRZ from the pads through a CTLE and a half-rate decision-feedback receiver, recovers the clock from the data, and delivers the samples through a 1:4 demultiplexer at 1 GHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V.

The first post-cursor is cancelled by two taps that share it: a discrete-time (DT) tap and an IIR tap, an RC-shaped feedback current with a tunable time constant. The training logic, when it lands, searches the share and the time constant for the tallest eye, so the IIR tail neither over- nor under-compensates across process and temperature.

```
pad_p/n ─ rx_term ─ ctle ─ summer ─┬─ slicer x4 (data 0/180, edge 90/270) ─┬─ demux ─ dout[15:0] at 1 GHz
                                   │                                        ├─ dfe_sel ─ d ─┬─ dt_tap ──► summer
                                   └─ err_slicer (ck_err, 1 in 4 of ck0)    │               └─ iir_tap ─► summer
                                                                            └─ bbpd ─ cp ─ vco ─ clkbuf ─► slicer clocks
                                                                                       idac ─┘    └─ clkdiv ─► 1 GHz, 500 MHz
iref ─ bias ─► every tail
```

## Results

All figures below are from the schematic (no layout exists yet), without mismatch, with the codes of `bench/lane/codes_tt.txt` set by hand. Each lane figure comes from a record in `doc/runs/`, which names the commit it ran on. The lane simulates 276 bits and compares 136 of them after a 128-bit preamble, and the eye is measured at the same 136 bits.

| Figure | Limit of the specification | Value at tt | Record |
|---|---|---|---|
| PRBS7 errors through the 18 dB channel | 0 | 0 of 136 bits | `lane_tt.txt` (`make lane`) |
| Eye height at the summer output | 40 mVppd, at the slow corners | 169 mVppd | `lane_tt.txt` |
| Eye width at the summer output | 0.35 UI, at the slow corners | 0.85 UI | `lane_tt.txt` |
| Energy of the analog and clock path | 1.5 pJ/bit | 0.41 pJ/bit (4.69 mA) | `lane_tt.txt` |
| Eye height and width with both taps at zero | none | 137 mVppd, 0.83 UI, 0 errors of 136 | `lane_tt_no_taps.txt` (`make lane-no-taps`) |
| CPU time of the lane | none | 1554 s, 5.6 s a simulated bit | `lane_tt.txt` |

![Summer-output eye at tt on the 18 dB channel, schematic, from doc/runs/lane_tt.txt](doc/eye_tt.png)

At tt the CTLE alone already opens the eye on the 18 dB channel, so the two taps add 32 mVppd of height there (169 against 137 mVppd). The lane also prints the mean pad differential over the preamble (8.7 mV), the lowest CTLE and summer tail voltages (0.137 V and 0.200 V), the summer common mode at the codes (474 mV) and the vote balance over the compared bits (9 up, 26 down). The other corners wait for codes from the model, and every row that is not met yet is listed in `signoff/pending`.

The CPU time of the same deck varies with the load on the machine. The 3 ps run of `make lane-step` gave the same figures in 1259 CPU s.

The lane deck runs with a maximum time step of 3 ps (`LANE_MAX_STEP`). `make lane-step` checks it against 1.5 ps at tt, in the records `lane_tt_step3p.txt` (commit 48125d8) and `lane_tt_step1p5.txt` (commit 26d46d1, which differs only in the bench's time-out and the CPU figure of the script). A first 1.5 ps run on commit 48125d8 stopped at the bench's old 40-minute time-out.

| Maximum step | Errors | Eye height | Eye width | Eye centre | Votes up, down | CPU |
|---|---|---|---|---|---|---|
| 3 ps | 0 of 136 | 168.9 mVppd | 0.850 UI | -0.015 UI | 9, 26 | 1259 s |
| 1.5 ps | 0 of 136 | 171.0 mVppd | 0.820 UI | +0.020 UI | 1, 34 | 2714 s |

Halving the step moves the eye height by 2.1 mVppd (1.3%) and the width by 0.03 UI, and the energy by less than 0.1%. The recovered clock phase is not settled, however. The eye centre moves by 0.035 UI (4.4 ps) against the clock and the vote balance changes, so the 3 ps step holds the eye height and width to about 1% and 0.03 UI but the sampling phase only to about 4 ps. No run at a smaller step was made.

The block testbenches in `bench/blocks/` gave these figures at tt (schematic, ideal bias stand-ins where the bench says so). They are design figures, not sign-off rows: the slicer, summer and vco sign-off benches are not built yet.

| Figure | Value at tt | Testbench |
|---|---|---|
| DT tap reach at full scale | 73.9 mV | `summer_taps.sp` |
| IIR tap DC reach at full scale | 78.8 mV | `summer_taps.sp` |
| IIR time constant, codes 0 and 15 | 0.56 and 6.84 UI | `summer_taps.sp` |
| Slicer trim range, positive and negative | 61.3 and 60.9 mV, 1.97 mV a step | `slicer.sp` |
| Slicer clock to RZ output at 10 mV | 27.8 ps | `slicer.sp` |
| VCO band 16, fine codes 62 to 64 | 3.9977 to 3.9992 GHz | `vco_fine.sp` |
| Skew between `ck0` and `ck_err` | 0.65 ps rising | `clk_path.sp` |
| CTLE main cursor and first post-cursor, 18 dB channel | 118 mV and 35 mV | `frontend.sp` |

## What is built

Every block of the data and clock path is a hand-written transistor subcircuit in `analog/`, one block a file, with the reason for each size beside the device. `analog/rx_lane.sp` connects them. The kit tables that sized them are in `doc/tables.md`, and the agreed ports, levels and timing between blocks are in `doc/interfaces.md`.

| Block | File | Function |
|---|---|---|
| bias | `analog/bias.sp` | CML tail bias from a replica of the load resistor, so every I·R drop holds over the resistor spread, and current sources copied from the 20 uA reference |
| rx_term | `analog/rx_term.sp` | 50 ohm per side to a replica common mode, fast-charge switch, series isolation and calibration short of the CTLE inputs |
| ctle | `analog/ctle.sp` | Passive low-frequency attenuation, then one source-degenerated CML stage |
| summer | `analog/summer.sp` | Input pair into loads shared with both taps |
| dt_tap | `analog/dt_tap.sp` | Signed 6-bit DT tap, unused current split equally into both loads |
| iir_tap | `analog/iir_tap.sp` | d attenuated into an RC with a 4-bit switched C, then a signed 6-bit Gm tap |
| slicer | `analog/slicer.sp` | StrongARM with return-to-zero outputs, SR latch and 6-bit signed trim |
| err_slicer | `analog/err_slicer.sp` | StrongARM with a 7-bit signed threshold |
| dfe_sel | `analog/dfe_sel.sp` | One SR latch on both data slicers' RZ outputs, giving d |
| vco | `analog/vco.sp` | Four-stage differential ring at 4 GHz with 5-bit band capacitors |
| idac | `analog/idac.sp` | 8-bit fine-tuning current DAC |
| clkbuf | `analog/clkbuf.sp` | CMOS slicer clocks and the gated error-slicer clock |
| clkdiv | `analog/clkdiv.sp` | Divide by 4 and 8, and the error slicer's enable |
| bbpd | `analog/bbpd.sp` | Alexander votes, cast only where d[n-1] = d[n] != d[n+1] |
| cp | `analog/cp.sp` | Proportional current steering with acquisition and tracking gears |
| demux | `analog/demux.sp` | 1:4 of every sample stream and retiming of the error bit |

The SystemVerilog training logic (`doc/logic.md`) and the C++ link model around it (`doc/model.md`) are not built yet. Until they are, the lane runs at tt only, with codes set by hand in `bench/lane/codes_tt.txt`, and without mismatch. `signoff/pending` lists every row and part that is not met or not built, with its reason.

## Getting started

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++ with C++17, Catch2 v3 (`libcatch2-dev`), FFTW3 (`libfftw3-dev`), the system Python with Debian's `python3-matplotlib` and `python3-pil` for the plots, and the `signoff` command. `.ci/run` installs the Debian packages and checks that the plot libraries import before anything runs.

| Command | What it does |
|---|---|
| `make` | Builds the measurement tools in `build/meas/` |
| `make test` | Runs the unit and tool tests, the channel check and the plot check, then `signoff run signoff/rx_lane.toml` whole. This is the test command that CI runs |
| `make plot-check` | Runs both plot tools once on the small cases in `tests/cases/` |
| `make lane` | Recorded run of the lane at tt into `doc/runs/lane_tt.txt`, then draws `doc/eye_tt.png` from it |
| `make record BENCH=lane CORNER=tt [LABEL=name]` | Recorded run of one bench at one corner into `doc/runs/BENCH_CORNER[_LABEL].txt` |
| `make lane-record` | The same recorded run without the picture. `make lane-cpu` is this run, whose record gives the CPU seconds |
| `make lane-no-taps` | Recorded run of the lane at tt with both tap weights at zero |
| `make lane-step` | Recorded runs of the lane at tt with a maximum time step of 1.5 ps and 3 ps, both at once |
| `make channel-record` | Recorded run of the channel check |

Every figure in the documents names the record it comes from. A record holds the commit it ran on, the command, every `name = number` line that the bench printed, the exit status and the CPU seconds of the run (user plus system time of all its processes), and it is written when the run fails too. Note that `signoff sim` exits with 1 while any row of the bench is unmeasured, so a lane record shows exit status 1 until the lane prints `eye_model_error_pct`. Read the row lines at the end of the record to see which rows were met. The lane bench takes its codes from `LANE_CODES` and its maximum time step from `LANE_MAX_STEP` (default `3p`) when they are set, and the record lists both.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `signoff run signoff/rx_lane.toml` runs the benches at every corner of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the lane is not signed off while any row stands there.

The limits are an equal copy of the locked file in `signoff/rx_lane.limits.toml`. The lane bench is `bench/lane/lane.sh`. It writes a PRBS7 source with the project's own generator, runs the whole transistor deck through the 18 dB channel, and reads the bits from the demux outputs, aligned to the sent sequence by search. Eye height and width are measured at the summer output at the data sampling instants, and energy from the IP's own supply source.

### Planted faults

Each `[[fault]]` of `signoff/rx_lane.toml` is a patch in `tests/faults/` that the faults check of `signoff run` applies to a copy of the project. The check passes only if the row named by the fault goes from met to missed on that copy. A fault run simulates that row alone, at each of its corners.

| Patch | Slip | Row | Clean | Patched |
|---|---|---|---|---|
| `freq_acq_farther_band.patch` | The band comparison in `freq_acq` is reversed, so the farther of the two counted bands is kept | logic_modules | 0 failures | 24 failures |
| `slicer_trim_bits_crossed.patch` | Trim bits t3 and t4 are crossed at the slicer's code buffers | offset_residual | 2.13 mV at tt, 2.38 mV at ss_hot | 17.9 mV at tt, 15.9 mV at ss_hot and ss_cold, 2.38 mV at ff_cold |

The figures come from `signoff sim signoff/rx_lane.toml logic` and `signoff sim signoff/rx_lane.toml slicer --corner NAME` on the design of commit a4eea7d, clean and on a copy with the patch applied, and the slicer figures are schematic. The clean slicer was run at tt and ss_hot only.

The 24 logic failures are the 12 "nearer band" checks of `tb_freq_acq`, once in Verilator and once in Icarus. Every "within 700 ppm" check still passes, because the fine search makes up the band error. Under the crossed trim bits the worst seed is willow (-14.5 mV), whose calibration ends on code 8, which now weighs 16 steps. At ff_cold the larger step (2.11 mV) lets it end on code 7, so that corner stays met. The trim range rows stay met at every corner, because codes +31 and -31 set every bit.

A fault run costs about 3 CPU minutes for the logic fault and about 10 for the slicer fault, whose four corners took 152, 123, 187 and 148 CPU seconds (tt, ss_hot, ss_cold, ff_cold).

## Testbench conditions

The far end is an 800 mVppd source into 100 ohm, 50 ohm a side, with 25 ps edges and 200 fF pads. It starts at zero differential, so the coupling capacitors hold no first-bit charge. The channels in `bench/channel/` are the project's own RLGC models of 6 dB and 18 dB at 4 GHz, with 100 nF coupling capacitors and 200 fF pads at both ends, at nominal values at every corner. No compliance with any standard is claimed. A 250 MHz reference clock reaches the IP's `refclk` port through 50 ohm with 30 ps edges, where it ends on wire load, because the logic it feeds is not in the transistor deck yet, and the 20 uA reference current comes from a separate bench supply, so the IP's supply source carries the IP's current alone.

The code bits, `cal`, `chg`, `en` and `gear` are DC levels or single steps from the bench, standing in for the logic's registers. The lane deck runs ngspice with `gminsteps=0` and `rshunt=1e9` (1 Gohm from every node to ground), for the reasons in `doc/notes/lane-operating-point.md` and `doc/notes/lane-timestep-collapse.md`.

ngspice's devices are silent in transient, so a short run proves no low error rate. Every error count here gives the number of bits compared.

## Documents

| Document | Contents |
|---|---|
| `doc/interfaces.md` | Ports, levels and timing between the blocks |
| `doc/tables.md` | gm/ID and delay tables of the kit |
| `doc/design_review.rst` | Review findings, their fixes and the runs that cover them |
| `doc/logic.md`, `doc/model.md` | Rules for the logic and the model |
| `doc/notes/` | Design failures met on the way, with cause and fix |
| `bench/channel/README.md` | The channels and their check |
| `meas/README.md` | The measurement tools |
