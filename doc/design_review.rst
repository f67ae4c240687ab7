Design review
=============

The plan was examined twice before circuit work, each time by reading the requirements and the plan and working concrete cases through them by hand, with nothing simulated. Each case below was then checked against the plan by reading it, and each held for the plan. Where the test that covers a finding comes with a part that is not built yet, the row names that part and the finding stays in ``signoff/pending`` until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A clocked select switches to the even slicer's held output while it still holds d[n-2], so the taps push the summer about 56 mV at voted edges after 0110 and 1001 and the CDR sees a dead band.
     - Blocks eye width and PRBS
     - d comes from one SR latch (``dfe_sel``) set and reset by the RZ outputs of both data slicers, so it goes from d[n-1] to d[n] directly.
     - ``bench/blocks/dfe_sel.sp`` at tt, and the lane's vote balance. The ss_cold bench split by d[n-2] is not built yet (pending ``review_r1_split_bench``).
   * - R2
     - Offsets drawn separately in each deck differ between slicer bench, model and lane, and a cal short at the summer input never sees the CTLE pair.
     - Blocks PRBS
     - One per-seed ``delvtrand`` table for every deck, trip points measured in the lane netlist, and cal switches in ``rx_term`` that isolate the CTLE gates and tie them to ``vcm``.
     - The cal switches are in ``rx_term`` and its front-end bench. The table is ``bench/mismatch/offsets.txt`` (16 seeds by instance name), which the slicer, lane and model benches read. The model's trip points are measured in the lane's own cells with ``cal`` high and the seed's offsets (``bench/model/trips.sp``, ``doc/runs/model_CORNER.txt``), and the lane runs with the same offsets (``doc/runs/lane_CORNER.txt``).
   * - R3
     - Tails mirrored from a fixed reference into loads scaled by rscale give 48 mV of tap reach at ff_cold.
     - Blocks tap reach
     - Tail gates come from ``bias``, whose current is set by a replica of the load resistor, so every I·R drop holds over rscale. Taps are designed for 75 mV.
     - Summer bench at all four corners: rows ``dt_tap_reach`` and ``iir_tap_reach``, and the common mode at zero and full tap weight (rows ``summer_cm_low`` and ``summer_cm_high``).
   * - R4
     - An operating point charges the coupling capacitors to the first bit, and a channel scaled with rscale changes its loss.
     - Blocks PRBS
     - The source starts at zero differential, and the source, channels, coupling capacitors and pads keep nominal values.
     - The lane prints ``pad_diff_preamble_mv_mean``. The channel decks print the loss at 4 GHz.
   * - R5
     - A full-swing d on the IIR filter node overdrives the Gm, so the tap becomes a delayed step with the wrong tau.
     - Degrades eye, blocks tau range
     - d is level-shifted and attenuated into the Gm's linear range before the RC, and tau is fitted at the summer output.
     - Summer bench at all four corners: tau and the exponential fit error at tau codes 0 and 15 and weights 8, 31 and 63 (row ``iir_fit_error``). Every tau code is swept only at tt, in ``bench/blocks/summer_taps.sp``.
   * - R6
     - A plain binary band search ends one band off and leaves the fine code at a rail, so the time-out restarts into the same choice.
     - Blocks lock
     - Count the neighbouring band and keep the nearer, move the band when fine ends near a rail, clamp the accumulators.
     - ``tb_freq_acq`` in the logic bench (3.0% and 3.6% band steps, bands 0 and 31, plus and minus 200 ppm) and ``tb_cdr_int`` (clamps at both rails), row ``logic_modules``. The closed-loop logic bench runs the same band steps and ppm offsets on the model (row ``logic_bench``), and the model bench's lock-time rows run the shipped logic at every corner.
   * - R7
     - A 1 kOhm common-mode divider charging 200 nF settles in about 480 us after power-up.
     - Blocks lock in a real start
     - A fast-charge path (``chg``) in ``rx_term`` and a common-mode wait set from the slow corner's time constant.
     - The ``chg`` switch is in ``rx_term``, and ``bench/blocks/frontend_charge.sp`` runs it from zero charge (at the crossed corners in ``doc/runs/crossed/frontend_charge.txt``, where it fails at ff and 125 C, pending ``rx_term_charge_ff_hot``). The model starts at supply-good with the pad common mode settling through ``chg_o``, and its lock-time rows include that wait.
   * - R8
     - Sweeping every threshold code at every tau takes 130 us at one share, and a time-out near 80 us fires on a healthy lane.
     - Blocks lock
     - A bisection of the threshold in 7 dwells, and time-outs set from the counts with margin.
     - ``tb_eq_search`` ends at 48% of its time-out and ``tb_seq`` fires every time-out within one cycle of its count (row ``logic_modules``). The closed-loop bench checks that the search ends inside 60% of its time-out, and the model's rows ``lock_time_long`` and ``lock_time_short`` run the shipped time-outs (123 to 134 us at tt, ss_hot and ss_cold, no figure at ff_cold).
   * - R9
     - Taps add common-mode drop with weight, so slicers are trimmed at one common mode and run at another.
     - Degrades offset margin
     - Each tap always steers its full-scale current, splitting the unused part equally into both loads.
     - Summer bench rows ``summer_cm_low`` and ``summer_cm_high`` at every corner, and the slicer bench, which trims at the calibration common mode and measures the residual at the run common mode too. The lane prints the common mode at its codes.
   * - R10
     - 317 mVppd at the pad swings each CTLE source by about 0.1 V, so the low-side tail nearly cuts off at ss_cold.
     - Blocks PRBS and agreement
     - Passive low-frequency attenuation ahead of the CTLE pair, VCM from a replica of tail plus Vgs, constant I·R bias.
     - ``bench/blocks/frontend.sp`` and the lane print the lowest tail voltages. The lane runs at every corner on the model's codes (``ctle_tail_*`` and ``summer_tail_*`` figures of ``doc/runs/lane_CORNER.txt``, commit 7454ea7).
   * - R11
     - A 1.5 mV trim step reaches only 37 mV at ff_cold.
     - Blocks trim range
     - 2 mV steps, about 62 mV at tt.
     - Slicer bench at both end codes at every corner, rows ``trim_range_positive`` and ``trim_range_negative`` (58.2 mV or more).
   * - R12
     - The CI budget counted 20 of about 210 CPU minutes.
     - Degrades the CI aim
     - A CPU budget for each bench and corner, and only the points each bench uses.
     - CI prints its wall time. ``make lane-cpu`` records the lane's CPU seconds per bit.
   * - R13
     - 128 preamble bits give about 32 votes, so pull-in needs 1/64 UI a vote, too coarse for tracking.
     - Blocks PRBS
     - The CP has an acquisition gear and a tracking gear.
     - The lane runs the preamble in the acquisition gear and prints the vote balance over the compared bits. ``tb_cdr_int`` checks the logic's gear switch, and the closed loop showed that the CP must stay in the tracking gear until the CDR is enabled (``doc/notes/cdr-gear-during-acquisition.md``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The lane locks cold and warms to 125 C. With bands 3% apart and a fine range of plus or minus 3%, the nearer band can leave only 1.5% of fine range in one direction, less than the ring's drift over temperature, and no state changes the band in run.
     - Loses lock in the field
     - The fine range is sized for half a band step plus the drift over temperature and supply. The vco bench keeps the band chosen at one temperature extreme and requires 4 GHz at the other.
     - Row ``vco_drift_room`` of bench ``vco`` at ss_hot, ss_cold and ff_cold (see T3).
   * - S2
     - Calibration runs with the IIR weight at zero, so the IIR Gm pair's offset appears only once adaptation raises the weight, about 18 mV at the slicers for a 30 mV pair offset.
     - Blocks offset residual in run
     - Trim each slicer at zero and at full IIR weight of each sign with the IIR filter input held, and interpolate the trim from the weight in use.
     - ``offset_cal`` trims at IIR weights 0, +63 and -63 with ``iir_hold_o`` high and interpolates, and ``tb_offset_cal`` holds the residual within 3.5 mV. The IIR filter's hold is in ``iir_tap`` (V5), and the slicer bench calibrates the four slicers on the summer with the tap held and a 30 mV steering-pair offset on it (rows ``iir_hold_trims``, ``iir_hold_residual``, ``iir_hold_trip_shift`` and ``iir_hold_steering``). No bench yet compares the held trims with running data at full weight.
   * - S3
     - Tau at a fixed share, then the share at that tau, can stop at a tau that over-compensates and leave about 30 mVppd of eye unused.
     - Degrades eye height
     - A coarse two-dimensional grid of share and tau, then a refinement around its best point, within the 200 us budget.
     - ``eq_search`` runs a coarse 3 by 4 grid, 8 points around its best and tau plus and minus 1. ``tb_eq_search`` ends at 96.5 mV against a grid best of 98.4 mV on a behavioural channel. The row against the best setting on the model waits for the closed loop (pending ``review_s3_search_grid``).
   * - S4
     - The error slicer clocked from the divider samples about 25 ps away from the data slicer, so the LMS settles about 10 mV off.
     - Degrades eye, misranks the search
     - ``err_slicer`` is clocked by ``ck_err``, a matched copy of the buffered ``ck0`` gated one cycle in four in ``clkbuf``. The remaining skew goes to the model.
     - ``bench/blocks/clk_path.sp`` with the real clock loads and the lane print the skew between ``ck0`` and ``ck_err`` (``err_skew_ps``). The model bench measures it in ``bench/model/clock.sp`` and its error slicer samples at ``ck0`` plus that skew.
   * - S5
     - With no input on the long channel and a positive tap, the slicers toggle 1010 by themselves, the BBPD casts no vote and the lock flag stays set.
     - Passes garbage as data
     - Monitor lock in run, and clear the flag and reacquire when qualified transitions are absent or the fine code sits at a rail for a set window.
     - ``tb_seq`` and ``tb_cdr_int`` (row ``logic_modules``): a quiet host and a fine code held at a rail each clear the lock flag and restart acquisition.
   * - S6
     - The model takes the IIR response only at cursors 1 to 4, which at tau = 4 UI holds 63% of its DC value, and has none at the edge samples.
     - Model error hides over-compensation
     - Export the IIR pulse response against time for every tau code until its remaining sum is below 1%, and evaluate it at data and edge instants.
     - The model bench keeps the IIR response of every tau code until less than 1% of its sum remains, and fails otherwise, and reads it at data and edge instants.

Review of the typical lane
--------------------------

The typical lane was read against its netlists and tried at the other corners with short runs. Each finding below was fixed at its cause or is listed in ``signoff/pending`` with its reason. Rows O1 to O6 come from a separate review of the enable change (T1), made from the specification, the plan and the netlists with about 40 short lane decks of its own. Rows K1 and K2 are notes of the same reviewer on the VCO, made on its netlist before its last two changes, since the VCO change added no block, port or clock and needed no review of its own. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - No operating point at ss_hot and ff_cold. With ``en`` low the held ring left ck180 high, so the odd data slicer evaluated at DC inside the inverting DFE loop (slicer, dfe_sel, taps, summer), whose only DC solution is the metastable point. Every hold latch and flop also sat at its midpoint.
     - Blocks every corner but tt and ss_cold
     - ``en`` holds the four slicer clocks low in ``clkbuf`` and gives every hold latch, the ``dfe_sel`` keeper and each flop loop one DC state. ``bias`` has no zero-current state while ``iref`` flows, so it needs no start-up device.
     - An operating point of the lane deck at all four corners with no singular-matrix warning. Bench ``bias`` at every corner: rows ``bias_start``, ``bias_tail``, ``bias_vbc`` and ``bias_one_state``.
   * - T2
     - At ss_hot band 30 at fine 255 gave 4.690 GHz and band 31 at fine 0 gave 4.706 GHz, a gap of 0.34%. The ring's PMOS mirror had 0.12 to 0.14 V across it, so part of its current was lost in triode and the band table followed the supply.
     - Blocks band overlap
     - Every mirror and sink is a stack of two devices, the ring is slvt at 1.25 times the width for about 0.2 V of headroom, the fine mirror ratio is 1.2, and the capacitors are refit. The fine range is 3.1 to 6.8 times the largest band step.
     - Bench ``vco`` at every corner: rows ``vco_band_error``, ``vco_band_overlap`` and ``vco_fine_over_step`` (1.3 or more).
   * - T3
     - The ring lost 6.5% (tt) to 10% (ss) of its frequency from -40 to 125 C, against a fine range of 4 to 5.5%, so lock taken at one extreme could not hold at the other (second review S1).
     - Loses lock in the field
     - An rvt base current that rises with temperature beside the lvt mirror, and a fine range of 11 to 20%. The ss ring still runs 4.1% faster at -40 C than at 125 C, and the ff ring 2.6% faster at 125 C. The frequency also rises 3.8% from 0.665 to 0.735 V at ss_hot.
     - Row ``vco_drift_room`` at ss_hot, ss_cold and ff_cold: fine codes left with the band held from one temperature extreme to the other, at 0.665 and 0.735 V. A lock up to half a band step below mid-scale is not covered yet (pending ``vco_drift_worst_position``).
   * - T4
     - At ss_cold, tau code 2, weight 8 gave tau 1.57 UI with a 19.4% fit error and 19.4 mV, 1.8 times its linear share, against 1.92 UI and 3.5% at weight 63.
     - Misleads the share and tau search
     - The IIR Gm pair's degeneration is switched with the weight bits, so tail current times degeneration stays at 0.23 V at every weight.
     - Summer bench row ``iir_fit_error`` (3% or less at weights 8, 31 and 63, tau codes 0 and 15, every corner; worst 2.47% at ss_hot).
   * - T5
     - ck0 and ck180 carried about 137 fins of gate, ck90 and ck270 about 34 and ck_err 10, so the quadrature error was 5.3 ps and ck_err ran 4.5 ps ahead of ck0.
     - Degrades eye and misranks the search
     - Dummy inverters on ck90, ck270 and ck_err balance the loads.
     - ``bench/blocks/clk_path.sp`` with the real loads (0.60 ps and 0.04 ps at tt), and the lane's ``quad_error_ps`` and ``err_skew_ps``.
   * - T6
     - ``clkdiv`` fires ck_err on the ck0 edge that raises clk1g, so errq pairs with dout2, while ``demux_deck.py`` paired it with dout3.
     - Misleads the LMS
     - The slot is dout2, stated in ``doc/interfaces.md``. The demux bench and the logic (parameter ``ErrSlot``) use it.
     - Demux bench at ss_cold, 0 errors with errq beside dout2.
   * - T7
     - Summer common mode 0.454 V at ss_cold, 4 mV inside the slicers' 0.45 to 0.55 V window, and summer gain 0.86 at ss_hot against 1.39 at ss_cold.
     - Degrades slicer margin
     - Summer tail cut from 120 to 86 fins, so the common mode spans 0.474 to 0.528 V. The gain spread (0.86 to 1.24) comes from gm/ID over temperature and is left, because degeneration cost ss_hot gain.
     - Summer bench rows ``summer_cm_low`` and ``summer_cm_high``. ``summer_gain`` is printed at every corner for the model.
   * - T8
     - A missing ``dt_weight``, ``fine 7x`` or ``band 16 17`` set bits low and the lane exited 0, so a lost weight line could sign off.
     - Hides a fault
     - ``meas/tools/lane_codes`` reads every key once as a whole number in range and writes nothing on error. The lane prints each code.
     - Twelve garbled inputs in ``tests/cases/codes_*.txt`` and a missing file, in the meas tests.
   * - T9
     - Copies of ``eye.cpp`` reading ``clocks[0]`` twice and of ``energy.cpp`` halving the energy passed all 38 tests, and ``supply.cpp`` took the absolute mean.
     - Hides a fault
     - The built tools are run as processes on known tables, and a supply mean of zero or above is an error.
     - ``meas/tests/tools_test.cpp`` and the supply tests.
   * - T10
     - The eye window was set in time, so ``eye_samples`` was 136 or 135, and 280 bits were printed where 276 were sent.
     - Degrades figures
     - The eye keeps exactly the bits that ``bit_check`` compared, and the lane prints the bits sent.
     - The eye tests, and ``eye_samples = 136`` with 276 bits in every lane record.
   * - T11
     - The README's lane figures named a CI run that no committed file holds.
     - Blocks traceability
     - ``tools/record.sh`` and ``make record``, ``lane-record``, ``lane-no-taps``, ``lane-step`` and ``channel-record`` write ``doc/runs/``.
     - Every figure of the README names a file in ``doc/runs/``.
   * - T12
     - Nothing showed that a 3 ps maximum step is converged.
     - Degrades confidence
     - ``LANE_MAX_STEP`` and ``make lane-step``.
     - ``doc/runs/lane_tt_step3p.txt`` and ``lane_tt_step1p5.txt``: eye height within about 1% and width within 0.03 UI, sampling phase within 4.4 ps.
   * - T13
     - The channel README said the ladder holds to its 64 GHz cut-off, but against a distributed line it is 0.64 dB and 12 degrees off at 12 GHz.
     - Wrong claim
     - ``ladder_check`` compares each ladder with a distributed line of the same Z and Y, and the README states the range that holds.
     - ``bench/channel/check.sh`` (1 dB and 15 degrees up to 12 GHz), ``doc/runs/channel_check.txt``.
   * - T14
     - Comments disagreed with the numbers in ``bias.sp``, ``idac.sp``, ``cp.sp``, ``vco.sp``, ``clkbuf.sp`` and ``demux.sp``.
     - Misleads a reader
     - Each corrected, and step labels made lowercase and verb-first.
     - None, a reading fix.
   * - T15
     - ``make lane`` ends in ``tools/plot_eye.py``, which fails on a fresh machine without matplotlib and PIL after the 22-minute run.
     - Blocks the main command
     - ``.ci/run`` installs ``python3-matplotlib`` and ``python3-pil``, and ``make test`` runs each plot tool on a small case.
     - ``make plot-check`` in CI.
   * - O1
     - Dummy clock loads made of MOS devices with drain, source and bulk on one rail left singular nodes, so the lane's operating point failed at ff_cold.
     - Blocks ss_cold and ff_cold
     - Dummy inverters whose outputs sit on a wire capacitor.
     - The lane operating point at four corners with no singular-matrix warning.
   * - O2
     - At ff_cold the lane transient stops with "timestep too small" during a ck90 edge with the 3 ps maximum step, and runs with 2 ps.
     - Blocks the lane at ff_cold
     - The dummy inverters that balance the clock loads drove only wire, so their outputs switched in 1.5 to 2.5 ps at ff_cold. Each output now carries a capacitor (6 fF on ``dk1`` and ``dk3``, 2 fF on ``dke`` and ``dl``, times cscale) that slows its edge to 4 to 5 ps, near the 6 to 8 ps of the live gate outputs. The ``en_err`` driver in clkdiv, 2/3 fins into one NAND input, gave a 3 ps edge and is now 1/1 fins (6 ps). The step stays 3 ps.
     - The model bench at ff_cold, whose clock deck runs the 24.6 ns through with 3 ps, and 8 ns lane decks at ff_cold with 3 ps at fine codes 120, 127 and 133. Those lane decks ran with the VCO of commit c601340, because the lane with the VCO of that time found no operating point at ff_cold (fixed by L1). The lane bench at ff_cold on the closed loop's codes then stopped at 2.302 ns on further fast edges (pending ``lane_ff_cold_step``, ``doc/attempts/lane_ff_cold_step.md``).
   * - O3
     - When ``en`` rises, ck180 and ck270 rise before the ring moves, so the first pulse is 32 to 51 ps against about 100 to 165 ps, and one crossed corner aborts.
     - Degrades start-up
     - Each live clock NAND takes ``en`` through its own latch, open only while the NAND's input is low and forced low while ``en`` is low. ck180 and ck270 now start on their first whole pulse.
     - ``bench/blocks/clk_start.sp`` at tt and ff_cold, first pulses of ck180 and ck270 134.9 and 144.0 ps at tt and 104.3 and 116.1 ps at ff_cold, from 38.6 and 92.0 ps and 29.3 and 65.0 ps.
   * - O4
     - Decks with the old port lists stop with "Too few parameters" once ``en`` is added.
     - Breaks benches
     - Every deck that instantiates the changed blocks was given the ``en`` port in the same merge.
     - Every block bench and the model bench run after the merge.
   * - O5
     - The proposal counted devices only. The lane bench took 1831 CPU seconds at tt after the change (``doc/runs/lane_tt_fine127.txt``, a loaded machine), against 1259 to 1554 before it.
     - Degrades the CI aim
     - None needed within the lane bench's time-out, 75 minutes since the model steps joined the bench. A 2 ps step would add about 27% more.
     - The lane record's ``cpu_s``.
   * - O6
     - ``err_slicer`` kept its two-state hold latch, so the lane still had one latch at its metastable point.
     - Low
     - The same NAND keeper with ``en`` as the slicers.
     - The lane operating point.
   * - K1
     - The lower ring swing (0.38 to 0.48 V) stretches the high phase of the slicer clocks: at ff, 0.735 V, 125 C the ck0 duty cycle is 67.5%, and d falls 66.6 ps after ck180 against 42.0 ps with the earlier ring.
     - Degrades the DFE loop timing
     - Fixed later by the tail-free first stage of ``clkbuf`` (row V2 of the review of the lane at every corner).
     - The clock bench's duty rows at every corner.
   * - K2
     - The drift room is measured only where 4 GHz happens to fall within its band. At ss, a lock up to half a band step below mid-scale would leave about 9 fine codes after cooling.
     - Margin near the rail
     - Not fixed. The bench should print the room for the worst position within a band.
     - Pending ``vco_drift_worst_position``.

Lane at every corner
--------------------

These findings came from the first lane runs at every corner on the codes of the closed loop, with mismatch seed alder. Figures are from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the stacked-mirror VCO and ``lvt`` hold devices, the lane's operating point failed at ss_cold and ff_cold (source stepping gave up, every node at nan). The lane had not run at those corners since the VCO change, because it had no codes there. A deck of ``bias``, ``vco`` and ``idac`` alone failed in the same way.
     - Blocks the lane at ss_cold and ff_cold
     - The ring's hold devices are ``slvt``. The other flavour changes that converged moved the ring's frequency by up to 12% (``doc/notes/vco-slvt-hold-operating-point.md``).
     - The lane bench at every corner, and the operating point of the whole lane at four corners in short decks.
   * - L2
     - The model interpolates the ring's period between the clock deck's bands, 0.35% off at band 18 at tt, so the lane's held fine code ran the ring 0.2% fast with every vote down, and the sampling instant drifted 0.3 UI over the compared bits (eye 104.5 mVppd against 169.9 mVppd in the model).
     - Degrades the lane's eye, hides behind the model's own rows
     - The lane bench measures the chosen band at its fine code and 24 codes either side and runs the logic again on the corrected table (``doc/notes/model-band-interpolation.md``).
     - The lane's ``votes_up``, ``votes_down`` and ``eye_center_offset_ui`` at every corner, and ``model_agreement``.
   * - L3
     - At ss_hot the IIR tap's response creeps by about 0.5 mV every 100 ps for over a nanosecond after its RC has settled, so the model's 1% check stopped the eye comparison.
     - Blocks the model comparison at ss_hot
     - Every IIR record of the taps deck lasts 2.5 ns longer (``doc/notes/model-iir-slow-creep.md``). The node behind the creep was not found.
     - The check of ``link_model`` in the lane bench at every corner.
   * - L4
     - The lane's 128-bit preamble was set before the lane ran on trained codes. At tt the ck0 phase against the data settled within 0.05 UI by bit 15 in the acquisition gear.
     - CPU only
     - The preamble is 64 bits, which saves about a fifth of the lane's CPU time.
     - ``eye_center_offset_ui`` and the votes at every corner.
   * - L5
     - At ff_cold the lane's transient stopped with a collapsed time step (2.30 ns, and 10.32 ns once the feedback wire loads doubled), on vote gate and error slicer latch edges of about 1.4 to 3 ps.
     - Blocks every lane row at ff_cold
     - 0.15 fF on each vote gate output of ``bbpd`` and 0.3 fF on each latch output of ``err_slicer`` (``doc/attempts/lane_ff_cold_step.md``, attempt 4). They take the vote path to 85.6 of 187 ps and the error decision to 82.0 of 187.5 ps at ss_hot. The lane then runs through at ff_cold with 16 errors in 136 bits, all a 0 read as 1, which arise after the data slicers (``doc/notes/lane-ff_cold-bit-errors.md``) and keep ``prbs7`` pending there.
     - The lane bench at ff_cold.

Doubled wire loads
------------------

These findings came from doubling the wire load on the summer and DT feedback nets to 0.30 fF, the pre-layout estimate that the product now carries (``doc/wireload.md``). Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss_hot the DT tap's step at the summer reached 98% 2.8 ps later, and the margin to the odd slicer's edge less its set-up fell from 56.55 to 53.76 ps. The slicer's rz and the path from rz to ``d`` took most of it.
     - Eats DFE timing margin
     - The ``dfe_sel`` pull-ups are 10 fins and its pull-downs 5 (``doc/notes/dfe-wire-load-timing.md``). The margin is 59.4 ps at ss_hot.
     - The dfe bench at every corner, row ``dfe_tap_margin`` (59 ps or more).
   * - W2
     - After the re-sizing, the tap deck of the model met a singular matrix in its first operating point at tt, which gmin stepping resolved, and the characterisation stopped on the warning.
     - Blocks the model and lane at tt
     - A deck fails only on a singular matrix that no completed gmin stepping follows (``doc/notes/model-taps-singular-first-step.md``).
     - The model and lane benches at every corner.

Review of the lane at every corner
----------------------------------

The lane, its logic and its model were read and partly rerun once all four corners had run with the doubled wire loads. Each finding was shown with a short deck, a closed-loop run on the model or arithmetic on the committed records. Rows V1 to V6 and V8 to V14 are fixed here. Row V7 concerns the flow, and stays open until the flow is built. Figures are from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Every ``dmx_flop`` took its complement clock from the opposite VCO phase. At ff_cold the buffered clocks ran at 65.5% duty, ``ck0`` and ``ck180`` were both high for about 38 ps after each ``ck180`` rise, and a ``ck180`` shift flop overwrote a 0 between two 1s. The lane made 16 errors in 136 bits at ff_cold, every one a 0 read as 1. The demux deck drove ideal complementary clocks and could not see it.
     - Blocks ``prbs7`` at ff_cold
     - Every flop of the demux, retimers and word flops included, makes its complement clock with its own 1-fin inverter. Dummy inverters keep the demux loads on ``ck0`` and ``ck180``, and on ``ck90`` and ``ck270``, equal (``doc/notes/demux-opposite-phase-complement.md``).
     - ``make demux-duty``: the demux deck at 50% and 67.5% duty at the four corners with isolated zeros and ones in every stream (``doc/runs/demux_*_duty*.txt``, 0 errors; the old demux failed 48 reads at ff_cold, 67.5%). The clock bench in CI (row ``demux_errors``) and the lane at ff_cold (0 errors in 136 bits, ``doc/runs/lane_ff_cold.txt``).
   * - V2
     - The first inverter of each clock tripped near 0.35 V while the ring swings from 0 to 0.38 to 0.48 V, so ``ck0`` ran at about 60% duty at tt and 65.5% at ff_cold, with ``ck0`` and ``ck180`` overlapping. No bench drove the slicers or the DFE loop with the buffer's own clocks.
     - Degrades the DFE loop timing and slicer precharge at every corner
     - ``clkbuf`` decides each edge on a complementary ring pair with a tail-free stage (slvt NMOS pair on ``vss``, cross-coupled weak PMOS loads), then restores to full swing, so each edge is set by the rising edge of one phase and the ring's half-period symmetry gives 50% duty (``doc/notes/clkbuf-mid-swing.md``).
     - The clock bench in CI at every corner (rows ``clock_duty_low`` and ``clock_duty_high``, 50 ± 3%; 49.40 to 50.84% in ``doc/runs/clock_CORNER.txt``), the same bench at ff, 0.735 V, 125 C (50.68 to 50.93%, ``doc/runs/clock_ff_hot.txt``), the clock path deck at five corners (49.45 to 50.95%), and the dfe bench, which now runs on clocks from ``clkbuf`` (row ``dfe_tap_margin``).
   * - V3
     - The threshold reached only ±117 mV at ss_cold, in 63 codes of about 1.86 mV. The error slicer's own offset (-11.8 to +31.3 mV over the mismatch table) is not trimmed, and with seed maple at ss_cold the lower inner edge needs -122 mV.
     - Blocks the eye-margin monitor, and SS-LMS at ss_cold on some seeds
     - The ladder passes 0.315 of its swing to the gates instead of 0.223, and a pull-up holds the gates near the summer's common mode so the threshold pair keeps its gm (``doc/notes/err_slicer-gate-common-mode.md``). Every leg has its own driver (``doc/notes/err_slicer-ladder-drivers.md``). Offset calibration has a last pass at IIR weight 0 that searches the threshold code of the error slicer's zero trip, and the logic adds that zero to every threshold it sets, with the LMS threshold one bit wider so that it reaches both rails of the port for any zero (``doc/notes/sslms-threshold-reach-with-zero.md``).
     - The err_slicer bench in CI at every corner, every code swept (row ``err_thr_full_scale``, at least 180 mV; 193.8 mV at ss_cold and 198.6 mV at ss_hot, 3.07 to 3.40 mV a code, DNL at most 0.047 LSB, ``doc/runs/err_slicer_CORNER.txt``). The module testbenches find a planted zero of each sign and saturate at both ends (``tb_offset_cal``, ``tb_eq_search``, ``tb_bringup``), and the closed loop brings the lane up with the error slicer at +31.3 and -20 mV (``doc/runs/logic_tt.txt``). The model on seed maple at ss_cold locks and adapts on both channels (``doc/runs/model_ss_cold_maple.txt``). The eye-margin monitor sweeps every code of the port and reports both edges from the zero, within 2 codes of the model's eye on both channels in the closed loop and within 1 code at tt (``tb_eye_mon``, ``doc/runs/logic_tt.txt``, ``doc/runs/margin_tt.txt``).
   * - V4
     - Each threshold gate saw about 180 kOhm on 20 fF, 3.7 ns at tt and 5.3 ns at ss, while the logic decides 8 words (16 ns) after a code change.
     - Degrades the monitor's and the search's edge by up to 1.5 codes
     - Ladders of 115k and 230k with a pull-up and a common-mode feed give each gate about 36 kOhm.
     - The err_slicer bench in CI at every corner, stepping the code 0, 32, 16 with ``ck_err`` at 1 GHz (row ``err_thr_settle``, at most 8 ns; 2.19 to 4.45 ns to half an LSB, ``doc/runs/err_slicer_CORNER.txt``).
   * - V5
     - ``offset_cal`` trims at IIR weight 63 of each sign with ``iir_hold_o`` high, but ``iir_tap`` had no hold port and only the model honoured the hold. On transistors the pass at -63 is positive feedback of about 75 mV, beyond the trim range of plus or minus 62 mV, and on the model with its hold switched off every trim saturated and the lane never locked.
     - Blocks every transistor bring-up
     - ``iir_tap`` has a port ``hold`` that turns both mux selects off, pulls both steering gates high and shorts the filter with an 8-fin PMOS, so the filter sits balanced a few mV below its operating common mode whatever the steering pair's offset, and ``rx_lane`` brings it out as ``iir_hold``. The model honours the hold only where ``iir_tap`` has the port and ``rx_lane`` wires ``iir_hold`` to it, read at run time (``doc/notes/iir-tap-hold.md``, ``doc/notes/iir-hold-model-only.md``).
     - The slicer bench calibrates the four slicers on the summer in calibration with the tap held and a 30 mV steering-pair offset, at every corner (rows ``iir_hold_trims``, ``iir_hold_residual``, ``iir_hold_trip_shift`` and ``iir_hold_steering``, ``doc/runs/slicer_CORNER.txt``). The model's unit cases check the wiring of the hold (``model/tests/netlist_test.cpp``). The closed-loop bench runs calibration on a copy of the netlist without the port, where the model's hold is off and a trim saturates (``doc/runs/logic_tt.txt``).
   * - V6
     - After a 1% step of the VCO at 150 us on the model, ``lock_o`` stayed high for 100 us while 7.8% of bits were in error, and a host that stopped sending, with both taps at zero, kept it high for 80 us on both channels. The run monitor counted only the CDR's votes and the fine code's rail.
     - Blocks a trustworthy lock output
     - Two more checks on each 4.1 us window of the run monitor, both of which clear the flag and restart acquisition through the fail state. The recovered-clock count that frequency acquisition reads must stay within 8 of 2048, which is 0.39% (code 9). Where the threshold was the LMS's own for the whole window, at least 64 error slicer samples of a +1 decision must lie above it, and the threshold less the error slicer zero must end at 4 codes or more (code 10). A search or override of the threshold pauses the signal check (``doc/notes/lock-flag-in-run.md``).
     - The closed-loop cases of a VCO step of +1% and of -1% at 150 us with the data at 400 ppm, which clear the flag with code 9, relock and hold lock, and of a quiet host with both taps at zero on the 18 dB and the 6 dB channel, which clear it with code 10, each within two windows and 1 us (row ``logic_bench``). ``tb_seq`` takes each limit one count inside and one outside (row ``logic_modules``), both in ``doc/runs/logic_tt.txt``. The model bench's rows ``ppm_hold`` and ``jitter_tolerance`` run with the checks on.
   * - V7
     - At ff_cold bands 0 and 31 run at 3.83 and 6.88 GHz and acquisition starts at band 16, so ``clk_rec_i`` runs at up to about 860 MHz and ``clk_1g_i`` at about 1.7 GHz, while a flow would time them at 500 MHz and 1 GHz.
     - Blocks the flow rows
     - Open. The flow script is not built yet, so neither a constraint at the fastest band's rate nor engines held in reset until frequency lock is in place.
     - Not covered yet. The flow bench's periods and slacks will cover it (pending rows ``bench_flow`` and ``rx_lane:spec:flow_*``).
   * - V8
     - The band search always starts at band 16, so the model's runs from bands 0 and 31 were the same run and no run moved the band. Each band move cost 8 fine windows of 1057 reference cycles (33.8 us), so two moves would have taken the recorded 123 to 135 us of lock time to about 191 to 202 us against 200 us. The model also gave every band the fine shape of band 16, from clock deck points taken while the fine DAC recovered (bands 0 and 8 7.4% and 5.5% fast at tt).
     - Blocks ``lock_time_long`` and ``lock_time_short`` in the worst case
     - Fine bits 7 to 3 in windows of 384 cycles with 16 cycles of settling, and band moves decided on that prefix, so a move costs 5 short windows. The 16 codes around the prefix are then searched in windows of 1024 cycles (488 ppm a count), so the code ends within 700 ppm for fine steps up to 700 ppm. An acquisition takes 48.6 us with two moves. The 16 codes around the code in use are searched again while the sequencer waits for the common mode, and a repeat that finds the ring more than 4 counts off starts again from bit 7, so the bias state ends at 49.2 us with no move, 40.6 us with one and 48.6 us with two, on a code at most one repeat (16.7 us) old (``doc/notes/freq-acq-band-move-time.md``, ``doc/notes/freq-acq-fine-resolution.md``). A band deck of its own measures bands 0 and 31 at fine 0, 128 and 255, and the model interpolates the period between them (``doc/notes/model-clock-deck-band-points.md``).
     - ``tb_freq_acq`` in the logic bench: every case within 700 ppm, one and two moves each way by a ring step after the band search, with the codes 8 and 12 cycles late, a repeated search that follows a 0.8% step and a 0.1% step, a still ring held over four repeats, the code held when the request drops, and the worst count of 48.6 us within 50 us (``doc/runs/logic_tt.txt``, commit 7b3eeb8). The model bench at every corner in CI: ``lock_time_long`` and ``lock_time_short`` are the worst of the free run and the cases ``up1``, ``down1``, ``up2`` and ``down2`` on each channel, which force one and two band moves each way and stop the bench when the moves differ (``doc/runs/model_CORNER.txt``). ``make band-table-full`` compares the two-band table with all 32 bands at tt (``doc/runs/band_full_tt.txt``).
   * - V9
     - The model's slicer trip points were the mismatch table's offsets, its trim and threshold steps were 2 mV at every corner, the CTLE and summer offsets were left out while ``slicer_offsets_measured = 1`` was printed, and its ``ck_err`` skew came from an unloaded clock deck (+2.3 to +3.3 ps) while the lane measured -0.7 to -1.6 ps.
     - Degrades ``model_agreement``
     - A characterisation deck of the lane's own cells (``bench/model/trips.sp``) measures with ``cal`` high, at each corner and seed, the summer offset by an operating point, each slicer's trip point at the summer by a decision search, the trim step and the threshold step. The model bench prints the source of every parameter, and ``slicer_offsets_measured`` is gone. The clock and band decks carry the lane's clock loads from the clock bench's load table (``doc/notes/model-clock-deck-loads.md``). The lane bench compares the model's decisions with its own, bit by bit.
     - The model bench at every corner in CI, which prints ``trip_*_mv``, ``trim_step_mv`` and ``threshold_step_mv`` with their sources (``doc/runs/model_CORNER.txt``). The lane bench at every corner in CI, with rows ``model_err_skew`` (at most 1 ps) and ``model_decisions`` (0 bits) beside ``model_agreement`` (``doc/runs/lane_CORNER.txt``).
   * - V14
     - On a trace that the project does not ship, at ff_cold, the front-end deck's first Newton step was singular at ``vbc``, source stepping then completed, and the characterisation stopped the bench, because it accepted only gmin stepping.
     - Blocks the model bench on other traces
     - ``vbc`` has its only DC path through the diode-connected ``Nref``, which is off at the first step. A resistor that fixes the pivot would pull the bias current below the ``bias_vbc`` row, so the circuit is kept and the log check accepts an operating point that gmin or source stepping completes (``doc/notes/characterize-source-stepping.md``).
     - ``make log-check`` in ``make test``: the characterisation's log check on ten logs of known shape in ``tests/cases/characterize/``, that of V14 among them, and a missing log.
   * - V10
     - CI took 13 814 CPU s, and a clean clone pinned to two cores took 6 650 s of the 120-minute limit before the clock bench, the error-slicer sweep and the flow were added.
     - Blocks landing on a two-core machine
     - KLU in the lane, vco, dfe and clock decks, a 32-bit lane preamble after a short probe deck that moves the source to the lane's own start phase, the model's characterisation decks run once a corner for the lane and model benches, one transient a fine code in the vco bench, a k-ary set-up search in the dfe bench, a clock bench whose stream generators are XSPICE flops and whose non-demux clock loads are the loads measured on the full deck (a quarter of its CPU time), and each circuit fault aimed at one corner beside its locked row.
     - ``.ci/run``'s CPU line and the pending row ``ci_cpu``.
   * - V11
     - With ``prbs7`` pending for ff_cold, a new error at another corner showed as open, not as a failure.
     - Degrades CI as a guard
     - ``prbs7`` is met at the four corners after V1 and V2, and leaves the pending list.
     - Row ``prbs7`` at every corner in CI.
   * - V12
     - The plan's own bench caps at four corners added up to more than its 9 000 CPU s budget.
     - Blocks landing on two cores
     - The budget is 11 000 CPU s, with the clock bench and the error slicer counted.
     - ``.ci/run``'s CPU line (pending ``ci_cpu`` while it is over).
   * - V13
     - A crossing-based clock stage with a tail has no headroom: the pair crosses at 0.20 to 0.235 V, below an NMOS pair's Vgs, and a PMOS pair leaves 87 mV for its tail at ss_cold, 0.665 V.
     - Blocks the duty row at the slow corners
     - The first stage has no tail stack (V2).
     - The clock bench's ``headroom_mv`` at every corner, and the clock path deck (73 mV at ff_cold, 104 mV at ff, 0.735 V, 125 C, 113 mV at tt).

Review of the IIR-tap hold
--------------------------

The hold of ``iir_tap`` (V5) was reviewed before it landed, apart from its design, against the specification, the plan, the lane's netlists, the logic that drives ``iir_hold_o`` and the model's hold. The review ran operating points of its own at the four corners with fixed pair offsets of 10 and 30 mV, a 12.2 ns PRBS7 transient of old, new and held copies, and the model's netlist reader on probe netlists. Those decks are not committed. The review did not run the lane, model, slicer, summer or dfe benches. Each finding below was fixed before landing or is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In hold the steering pair ``Nfstp``/``Nfstn`` becomes a balanced pair, so its own offset sets the held state: -3.8 to -6.2 mV at the summer per 10 mV, about 15 to 19 mV at 3 sigma at full weight, which the calibration would take into the full-weight trims.
     - Blocks
     - An 8-fin PMOS ``Nhsh`` shorts ``f_p`` to ``f_n`` in hold, and a parameter ``dvs`` sets the steering pair's offset (``doc/notes/iir-hold-steering-offset.md``).
     - The slicer bench at every corner with a fixed 30 mV steering offset, row ``iir_hold_steering`` (at most 2 mV; 1.62 to 1.89 mV, ``doc/runs/slicer_CORNER.txt``). A run without ``Nhsh`` gave 15.78 mV at tt; its netlist is not on the branch, so it has no record.
   * - H2
     - No transistor bench drove the hold high.
     - Blocks closing V5
     - The slicer bench calibrates four slicers on the summer with the tap held at weights 0, +63 and -63.
     - Rows ``iir_hold_trims``, ``iir_hold_residual`` and ``iir_hold_trip_shift`` at every corner (``doc/runs/slicer_CORNER.txt``). A bench that compares the held trims with running data at full weight, and a planted fault aimed at the hold, are not built (pending ``review_h2_hold_running``).
   * - H3
     - The Gm pair's offset in hold reads 0.45 to 0.61 mV per 10 mV higher than in operation, and the filter common mode sits 3 to 10 mV lower.
     - Note
     - None, as both are within one trim step. The comment at the pull-ups gives the difference.
     - Row ``iir_hold_trip_shift`` of the slicer bench.
   * - H4
     - With hold low, ``d`` crossings moved by 18 to 28 fs and the summer by at most 0.09 mV, and the ss_hot dfe margin by 0.03 ps.
     - Note
     - None.
     - Row ``dfe_tap_margin`` at every corner in CI (59.14 ps at ss_hot, ``doc/runs/dfe_ss_hot.txt``).
   * - H5
     - After hold falls, a residual of up to 2.9 mV at the summer lasts more than 40 UI at tt and ss_hot, because the bottom plates of the switched-off filter capacitors float. This is older than the hold.
     - Note
     - None. The hold falls when calibration ends, and the CDR then acquires for 1 us, about 8 000 UI, before anything adapts on the error slicer.
     - Not covered by a bench of its own.
   * - H6
     - The model's reader checked port names only, so a lane that lists ``iir_hold`` but ties the tap's hold to ``vss`` was accepted.
     - Degrades
     - The reader requires every ``iir_tap`` in ``rx_lane`` to carry ``iir_hold`` at the position of ``hold``.
     - ``model/tests/netlist_test.cpp`` with ``tests/cases/model/``.
   * - H7
     - The reader took a ``$`` comment on a card as ports and ended a card at a ``*`` line that ngspice joins across.
     - Note
     - Inline comments are stripped, and a card stays open across comment and blank lines. A cell defined twice names both files.
     - ``model/tests/netlist_test.cpp``.
   * - H8
     - Several documents still said the analog hold did not exist.
     - Note
     - ``doc/interfaces.md``, ``doc/logic.md``, ``doc/datasheet.md``, ``doc/model.md`` and rows S2 and V5 were updated, with notes ``iir-hold-model-only.md`` and ``iir-tap-hold.md``.
     - Read at landing.
   * - H9
     - In hold the sign reaches no device that matters, so calibration's pass at -63 repeats the pass at +63.
     - Note
     - None. The pass costs about a third of the calibration time and is kept.
     - Not covered.
   * - H10
     - The lane's operating point was unchecked after the change, and a multi-copy deck at ss_cold showed a singular first step that source stepping completed.
     - Note
     - None.
     - The lane bench at every corner in CI (``doc/runs/lane_CORNER.txt``).
