# Time step collapse in the clock bench

## What was seen

The clock bench with a 4 ps maximum step stopped at 1.643 ns at tt (schematic, band 18, fine 128, commit 1ed6e2d with the headroom probes moved to the b nodes). The log shows six singular-matrix warnings at node `n.xgx.x3.nmfp#t`, in a flop of the first-edge stream generator, and then "Timestep too small ... trouble with node iref". With a 3 ps step the bench ran through at tt and ss_hot, but at ff_cold it stopped at 6.41 ns after 382.4 CPU s (`doc/runs/clock_ff_cold_step3p.txt`, commit a72935a), with singular matrices in generator, demux and bbpd flops.

The larger steps were tried again on the present circuits and the lane's present codes, with the bench's own options, because a larger step would cut the CPU time of the bench, which is far over its 3 CPU minutes a corner:

| Corner | Step | Commit | Result |
|---|---|---|---|
| tt | 4 ps | 4b854b6 | stops at 9.46 ns, "trouble with node vbc", with no singular matrix after the operating point |
| ss_cold | 4 ps | 4b854b6 | runs through, every row met (`doc/runs/clock_ss_cold_step4p.txt`) |
| ff_cold | 4 ps | bb42f8f | stops at 0.147 ns after a singular matrix at `n.xpd.xgu0.nna#t`, "trouble with node vbc" |
| ff_cold | 3 ps | bb42f8f | stops at 1.58 ns, "trouble with node xvco.enb" |

Only the ss_cold run was recorded. The three stops are from the bench logs of runs that were stopped once they had fallen back to 2 ps. Trials on parts of the tt and ff_cold decks, none of them recorded, found no larger step that holds:

| Deck | Change | Result |
|---|---|---|
| tt, 2.5 ns | 10 ps and 20 ps steps | stop at 87 ps and 55 ps, just after en rises |
| tt, 2.5 ns | 5 ps step, reltol 2e-3 | stops at 1.75 ns |
| tt, 13.2 ns | 4 ps step, abstol 1e-9 A, vntol 1e-4 V | stops at 6.51 ns, "trouble with node xvco.enb" |
| tt, 1.5 ns | 4 ps step, rshunt 10 Mohm | no operating point |
| ff_cold, 0.6 ns | 4 ps step, 40 Newton iterations a point (`itl4`) | stops at 0.147 ns as before |

## Cause

No cause in the circuits was found. Each stop follows a Newton failure at a point where flops switch, and the steps then shrink below 1e-23 s without converging again. The singular matrices name the thermal nodes (`#t`) of the device model. The kit's model cards set `shmod = 0`, so those nodes are likely held by little more than the 1 Gohm of `rshunt`, which leaves the matrix close to singular once the step is that small.

## Fix

The bench keeps a 2 ps maximum step at every corner and prints it as `clock_step_ps`. It does not retry a collapsed run at a shorter step, because the collapses came late as well as early (9.46 ns at tt), and a retry would have cost more than it saved at tt and ff_cold. At ss_cold, the one corner where 4 ps ran through, it raised every duty by 0.24 to 0.28 points against the 2 ps record (`doc/runs/clock_ss_cold_full.txt`, commit f826c83) and cut the CPU time by 42%.

## Table deck

The bench's default deck now replaces the stream generators by XSPICE flops and the slicers, err_slicer and bbpd by their measured clock loads (see the bench README), which removes every generator and phase detector flop named above. On that deck a 3 ps step ran through at tt, ss_hot and ff_cold in trials on commit 69c6cab, and a 4 ps step at tt on commit c9547c2, none of them recorded. Against the full records of commit f826c83, 3 ps moved every duty by 0.12 points or less, the overlap by 0.46 ps or less and the quadrature error by 0.14 ps or less at tt and ff_cold. 4 ps at tt grew the overlap by 1.13 ps, so the table deck runs at 3 ps and the full deck stays at 2 ps.
