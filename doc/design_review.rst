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
     - ``bench/blocks/dfe_sel.sp`` at tt, and the lane's vote balance. The ss_cold bench split by d[n-2] waits for the slicer bench (pending ``bench_slicer``).
   * - R2
     - Offsets drawn separately in each deck differ between slicer bench, model and lane, and a cal short at the summer input never sees the CTLE pair.
     - Blocks PRBS
     - One per-seed ``delvtrand`` table for every deck, trip points measured in the lane netlist, and cal switches in ``rx_term`` that isolate the CTLE gates and tie them to ``vcm``.
     - The cal switches are in ``rx_term`` and its front-end bench. The table and the trip-point print wait for the model (pending ``mismatch``, ``model``).
   * - R3
     - Tails mirrored from a fixed reference into loads scaled by rscale give 48 mV of tap reach at ff_cold.
     - Blocks tap reach
     - Tail gates come from ``bias``, whose current is set by a replica of the load resistor, so every I·R drop holds over rscale. Taps are designed for 75 mV.
     - ``bench/blocks/summer_taps.sp``. The four-corner summer bench is pending (``bench_summer``).
   * - R4
     - An operating point charges the coupling capacitors to the first bit, and a channel scaled with rscale changes its loss.
     - Blocks PRBS
     - The source starts at zero differential, and the source, channels, coupling capacitors and pads keep nominal values.
     - The lane prints ``pad_diff_preamble_mv_mean``. The channel decks print the loss at 4 GHz.
   * - R5
     - A full-swing d on the IIR filter node overdrives the Gm, so the tap becomes a delayed step with the wrong tau.
     - Degrades eye, blocks tau range
     - d is level-shifted and attenuated into the Gm's linear range before the RC, and tau is fitted at the summer output.
     - ``bench/blocks/summer_taps.sp`` prints tau at both end codes. The fit error for every code at each corner waits for the summer bench (``bench_summer``).
   * - R6
     - A plain binary band search ends one band off and leaves the fine code at a rail, so the time-out restarts into the same choice.
     - Blocks lock
     - Count the neighbouring band and keep the nearer, move the band when fine ends near a rail, clamp the accumulators.
     - Logic bench and model cases with 3.0% and 3.6% band steps (pending ``logic``, ``model``).
   * - R7
     - A 1 kOhm common-mode divider charging 200 nF settles in about 480 us after power-up.
     - Blocks lock in a real start
     - A fast-charge path (``chg``) in ``rx_term`` and a common-mode wait set from the slow corner's time constant.
     - The ``chg`` switch is in ``rx_term``. The start-up run from zero charge and the model start-up case are pending (``model``).
   * - R8
     - Sweeping every threshold code at every tau takes 130 us at one share, and a time-out near 80 us fires on a healthy lane.
     - Blocks lock
     - A bisection of the threshold in 7 dwells, and time-outs set from the counts with margin.
     - Model lock-time rows and a logic-bench check (pending ``logic``, ``model``).
   * - R9
     - Taps add common-mode drop with weight, so slicers are trimmed at one common mode and run at another.
     - Degrades offset margin
     - Each tap always steers its full-scale current, splitting the unused part equally into both loads.
     - ``bench/blocks/summer_taps.sp`` prints the summer common mode at zero and full weight, and the lane prints it at the codes.
   * - R10
     - 317 mVppd at the pad swings each CTLE source by about 0.1 V, so the low-side tail nearly cuts off at ss_cold.
     - Blocks PRBS and agreement
     - Passive low-frequency attenuation ahead of the CTLE pair, VCM from a replica of tail plus Vgs, constant I·R bias.
     - ``bench/blocks/frontend.sp`` and the lane print the lowest tail voltages. The front end at every corner waits for the model's codes (pending ``rx_lane:spec:prbs7``).
   * - R11
     - A 1.5 mV trim step reaches only 37 mV at ff_cold.
     - Blocks trim range
     - 2 mV steps, about 62 mV at tt.
     - ``bench/blocks/slicer.sp`` at tt. The four-corner slicer bench is pending (``bench_slicer``).
   * - R12
     - The CI budget counted 20 of about 210 CPU minutes.
     - Degrades the CI aim
     - A CPU budget for each bench and corner, and only the points each bench uses.
     - CI prints its wall time. ``make lane-cpu`` records the lane's CPU seconds per bit.
   * - R13
     - 128 preamble bits give about 32 votes, so pull-in needs 1/64 UI a vote, too coarse for tracking.
     - Blocks PRBS
     - The CP has an acquisition gear and a tracking gear.
     - The lane runs the preamble in the acquisition gear and prints the vote balance over the compared bits.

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
     - Pending ``review_s1_vco_drift`` until the vco bench exists.
   * - S2
     - Calibration runs with the IIR weight at zero, so the IIR Gm pair's offset appears only once adaptation raises the weight, about 18 mV at the slicers for a 30 mV pair offset.
     - Blocks offset residual in run
     - Trim each slicer at zero and at full IIR weight of each sign with the IIR filter input held, and interpolate the trim from the weight in use.
     - Pending ``review_s2_iir_offset`` until offset_cal and the slicer bench with an IIR tap exist.
   * - S3
     - Tau at a fixed share, then the share at that tau, can stop at a tau that over-compensates and leave about 30 mVppd of eye unused.
     - Degrades eye height
     - A coarse two-dimensional grid of share and tau, then a refinement around its best point, within the 200 us budget.
     - Pending ``review_s3_search_grid`` until eq_search and the model exist, with a row that compares the result with the best setting.
   * - S4
     - The error slicer clocked from the divider samples about 25 ps away from the data slicer, so the LMS settles about 10 mV off.
     - Degrades eye, misranks the search
     - ``err_slicer`` is clocked by ``ck_err``, a matched copy of the buffered ``ck0`` gated one cycle in four in ``clkbuf``. The remaining skew goes to the model.
     - ``bench/blocks/clk_path.sp`` prints the skew between ``ck0`` and ``ck_err``. Passing it to the model is pending (``review_s4_skew_model``).
   * - S5
     - With no input on the long channel and a positive tap, the slicers toggle 1010 by themselves, the BBPD casts no vote and the lock flag stays set.
     - Passes garbage as data
     - Monitor lock in run, and clear the flag and reacquire when qualified transitions are absent or the fine code sits at a rail for a set window.
     - Pending ``review_s5_lock_monitor`` until seq, cdr_int and the logic bench exist.
   * - S6
     - The model takes the IIR response only at cursors 1 to 4, which at tau = 4 UI holds 63% of its DC value, and has none at the edge samples.
     - Model error hides over-compensation
     - Export the IIR pulse response against time for every tau code until its remaining sum is below 1%, and evaluate it at data and edge instants.
     - Pending ``review_s6_iir_tail`` until the model exists.
