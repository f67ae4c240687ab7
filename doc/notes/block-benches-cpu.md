# CPU of the slicer, error slicer, summer and dfe benches

In the CI run of commit 8e24a2d a corner cost 277 to 345 CPU s in the slicer bench, 177 to 194 s in the dfe bench, 95 to 104 s in the summer bench and 56 to 78 s in the err_slicer bench, against 180, 150, 90 and 60 s aimed at. Most of it went to operating points that a gmin ramp or source stepping solved again for every trim or threshold code, to a clock deck that ran the dfe bench's ring once more only to find its edges, and to transient windows longer than the figures need.

## Causes and cuts

- **Operating points at a new code.** In the slicer's own deck an operating point at a trim code other than that of its `.nodeset` took a gmin ramp of about 500 Newton steps, 125 times a corner. Direct Newton failed from any guess whose trim network sat at another code, and converged in 6 to 12 steps from one whose trim network was right. The tools now take one solved state and move the nodes of the trim or threshold network (code buffers, sign steering, both R-2R ladders and the gates) to each new code with a ladder model of ideal switches (`meas/lib/nodeset.cpp`). In the held-tap deck, where source stepping took about 200 steps, one state a weight and level of `d` is solved, so 6 of 35 operating points step. The error slicer's 127 codes and 35 decisions went from 162 stepped operating points to 1.
- **Time before the edge.** The slicer deck's clock rose at 20 ps, and the ramp of small steps from t = 0 plus the quiet time to the edge were about a quarter of each decision's time points. The clock now rises at 5 ps and `q` is read at 125 ps, the same 120 ps after the edge starts.
- **Steering operating points.** The six operating points at no and opposite steering offset each ran a 130 ps transient, of which only the first point was read. They are now operating points alone.
- **IIR tail.** The tau-15 IIR cases of the summer bench ran 8 ns after `d`. Cut to 6 ns, 5 to 7 time constants, their fitted reach, tau and fit error moved by 0.01, 0.03 and 0.1% at tt in the waveform of the old bench. The tau-0 cases keep their 1.6 ns transients, because a slow part of their tail still moved the fit by several percent at 1 ns.
- **DFE clock deck.** The loop deck now pauses every 20 ps until `ck0` has risen three times, then every 5 ps until `ck180` has risen after that, and moves its input step to 10 ps after that rise with `alter`. Pausing every 2 ps, as first tried, took 121 CPU s at tt against 79 s, because each pause restarts the time step. A ck180 rise counts only from a point after the third ck0 rise, since at ff_cold ck180 is still high then, which stopped the first records at that corner. The set-up search is placed by the loop deck's edge. The loop deck also stops 520 ps after the timed edge instead of 630 ps, and averages the tap's final step from 330 to 500 ps, where the step is flat within 0.3 mV.

The front-end deck that the slicer and err_slicer benches copied, and the lines that the hold bench repeated, are now one file, `bench/front_end.sh`, which builds every instance line from the netlist's port lists (`tests/front_end_check.sh`).

## Tried and dropped

- A 3 ps maximum step in the slicer deck cut its ngspice time by 23% but moved the trim range by 0.6% and seed trip points by up to 0.375 mV, and reltol 1e-3 saved nothing, because the steps sit at the maximum.
- A 5 ps step for the tau-15 IIR cases took 60% off them, but the fit error fell by 4%, and at 3 ps by 0.9%, against a 1 ps run, so the coarse steps only hide misfit.
- Fresh transients instead of one running transient for the held-tap trip points gave the same figures at the same CPU time.
- A 10 or 20 ps step in the error slicer's settling transient stops at a `ck_err` edge, and so does 8 ps at 2 ns. A 7 ps step ran through at tt with 24% fewer time points, too close to those failures for about 4 CPU s.

## Results

Before is commit c057409 (records `doc/runs/BENCH_CORNER_before.txt`), after is commit df613bf for the slicer, err_slicer and summer benches and e9a4224 for the dfe bench (`doc/runs/BENCH_CORNER.txt`). All are schematic runs of `tools/record.sh` on 8 cores shared with other branches at load averages of 7 to 15, one bench at a time from each of two queues, so the CPU seconds carry that load. The before records ran at the higher loads.

| Bench | Aim a corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| slicer | 180 | 385 to 272 | 287 to 228 | 374 to 281 | 329 to 246 |
| err_slicer | 60 | 83.0 to 61.1 | 61.2 to 59.0 | 76.3 to 62.9 | 76.8 to 68.7 |
| summer | 90 | 104.8 to 88.1 | 82.3 to 94.5 | 109.0 to 91.5 | 101.8 to 90.4 |
| dfe | 150 | 205 to 195 | 198 to 169 | 194 to 173 | 213 to 179 |

The same deck on this machine took 88.6 CPU s of ngspice time at one hour and 125.3 s at the next, so these records differ by more than some of the cuts. The old and new benches were therefore also run side by side at tt with `signoff sim`, at the same time on the same cores (not recorded): the slicer bench took 372 CPU s before and 245 s after, its trim search 212 and 125 s and its held-tap calibration 157 and 117 s of ngspice time. The summer bench took 104.5 and 89.4 s, and the err_slicer bench 83.0 and 66.1 s, its pipe 58.1 and 44.6 s. The old dfe bench runs two ngspice processes at once, so it was not run beside the new one.

Every figure of the four benches stayed within 1% of its before value or within the resolution of its search, except where noted here. The slicer's trim range, LSB and trip per dvt were equal at every corner, and so were all held-tap trims, trip points and residuals. The held-tap steering figures moved by under 0.2% (1.625 to 1.622 mV at tt), because the operating point alone converges to a slightly different point of the held filter node than the first point of a transient. At tt the worst seed moved from yew (2.125 mV) to elm (2.219 mV). Elm's trip point at code 9 lies less than 0.25 mV below zero. The old search, whose operating point at code 9 came from a gmin ramp with the latches at 0, took code 9 and left a residual of -0.125 mV, below zero, which the search should never leave. Started from the guess with the latches at 1, as every trip search already was, it takes code 10 and leaves 2.125 mV. Both are far inside the row's limit of 12 mV.

The error slicer's figures moved by under 0.07%, the worst DNL the most. The summer's tau-15 figures moved by 0.003 to 0.22%, the fit error down at all but one case, since the shorter tail holds less misfit, and every other summer figure was equal. The dfe's timing figures moved by under 0.1%: the margin to 98% by +0.02 to +0.04 ps and the settling to 98% by -0.02 to -0.05 ps, because the input step now starts 10 ps after the loop deck's own odd edge, where it started 10 ps after the clock deck's, which lay up to 0.56 ps away, and because the measures read the simulated points instead of a 1 ps grid. The set-up times were equal. The ring's settling checks and the ck0 to ck180 overlap moved by under 0.005 ps or 0.005 points of a percent, which is 26% of an overlap of 0.013 ps at ss_hot.

With the patch `slicer_trim_bits_crossed.patch` applied in a copy of commit df613bf, the slicer bench at tt still missed `offset_residual_tt` with 17.72 mV at seed 15 (willow), as before, against 2.22 mV on the design.

None of the four benches meets its aim at every corner in these records. The slicer bench spends its time in 288 transients of about 120 ps, the dfe bench in three starts of its ring, the error slicer in 35 transients and a 19 ns settling run, and the summer in its IIR tails, and none of those could be shortened without moving a figure (`signoff/pending`).
