// Receive lane control
module rx_ctrl
  import rx_pkg::*;
#(
  parameter int unsigned ErrSlot             = 2,
  parameter int unsigned CmWaitCycles        = 10000,
  parameter int unsigned FreqStartCycles     = 64,
  parameter int unsigned BandWindowCycles    = 256,
  parameter int unsigned FineWindowCycles    = 384,
  parameter int unsigned RefineWindowCycles  = 1024,
  parameter int unsigned FreqSettleCycles    = 16,
  parameter int unsigned FineGuardCodes      = 8,
  parameter int unsigned MaxBandMoves        = 2,
  parameter int unsigned CalSettleWords      = 64,
  parameter int unsigned CalDwellWords       = 64,
  parameter int unsigned PullInWords         = 512,
  parameter int unsigned LockWindowWords     = 256,
  parameter int unsigned LockMinVotes        = 32,
  parameter int unsigned FirstSettleWords    = 8192,
  parameter int unsigned PointSettleWords    = 1024,
  parameter int unsigned DwellSettleWords    = 8,
  parameter int unsigned DwellWords          = 64,
  parameter int unsigned FailHoldCycles      = 256,
  parameter int unsigned MonitorWindowCycles = 1024,
  parameter int unsigned MonitorMinVotes     = 16,
  parameter int unsigned FreqToleranceCounts = 8,
  parameter int unsigned MonitorMinHits      = 64,
  parameter int unsigned SignalFloorCodes    = 4,
  parameter int unsigned MarginSettleWords   = 64,
  parameter int unsigned MarginDwellWords    = 128
) (
  input  logic        clk_ref_i,
  input  logic        rst_ref_ni,
  input  logic        clk_1g_i,
  input  logic [15:0] dmx_i,
  input  logic        err_i,
  input  logic        clk_rec_i,

  output logic [15:0] word_o,
  output logic        lock_o,

  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,

  output logic        en_o,
  output logic        chg_o,
  output logic        cal_o,
  output logic        gear_o,
  output logic [4:0]  band_o,
  output logic [7:0]  fine_o,
  output logic [5:0]  dt_weight_o,
  output logic        dt_sign_o,
  output logic [5:0]  iir_weight_o,
  output logic        iir_sign_o,
  output logic [3:0]  iir_tau_o,
  output logic [5:0]  trim_even_o,
  output logic [5:0]  trim_odd_o,
  output logic [5:0]  trim_edge90_o,
  output logic [5:0]  trim_edge270_o,
  output logic [6:0]  err_thr_o,
  output logic        iir_hold_o
);

  // Time-outs from the worst-case counts, with a margin of 2
  localparam int unsigned FreqAcqCycles = freq_acq_cycles(FreqStartCycles, BandWindowCycles, FineWindowCycles,
                                                          RefineWindowCycles, FreqSettleCycles, MaxBandMoves);
  // Tracking goes on until the common-mode wait is over, and its last window may start a new search
  localparam int unsigned FreqRepeatCycles   = CmWaitCycles + RefineWindowCycles + FreqSettleCycles + 3
                                               + fine_search_cycles(FineWindowCycles, RefineWindowCycles,
                                                                    FreqSettleCycles, MaxBandMoves);
  localparam int unsigned BiasTimeoutCycles  = 2 * ((FreqAcqCycles > FreqRepeatCycles) ? FreqAcqCycles
                                                                                       : FreqRepeatCycles);
  localparam int unsigned CalTimeoutCycles   = words_to_timeout(cal_words(CalSettleWords, CalDwellWords,
                                                                           DwellSettleWords));
  localparam int unsigned LockTimeoutCycles  = words_to_timeout(lock_words(PullInWords, LockWindowWords));
  localparam int unsigned AdaptTimeoutCycles = words_to_timeout(search_words(FirstSettleWords, PointSettleWords,
                                                                             DwellSettleWords, DwellWords));

  localparam down_t DownReset = down_reset();
  localparam up_t   UpReset   = up_reset();

  logic rst_rec_n, rst_1g_n;

  // Release each domain's reset on its own clock
  sync_2ff #(.Width(1)) u_rst_rec_sync (
    .clk_i  (clk_rec_i),
    .rst_ni (rst_ref_ni),
    .d_i    (1'b1),
    .q_o    (rst_rec_n)
  );

  sync_2ff #(.Width(1)) u_rst_1g_sync (
    .clk_i  (clk_1g_i),
    .rst_ni (rst_ref_ni),
    .d_i    (1'b1),
    .q_o    (rst_1g_n)
  );

  // Reference domain

  down_t       ref_down;
  up_t         ref_up;
  logic        ref_enable, ref_monitor_enable, ref_adapt_in_run;
  logic        ref_prbs_mode, ref_prbs_check, ref_prbs_gen_out, ref_prbs_clear_toggle;
  logic        ref_restart, ref_clear_fail;
  logic        ref_margin_toggle;
  logic [6:0]  ref_ovr_enable;
  logic [4:0]  ref_ovr_band;
  logic [7:0]  ref_ovr_fine;
  logic [6:0]  ref_ovr_dt;
  logic [10:0] ref_ovr_iir;
  logic [3:0][5:0] ref_ovr_trim;
  logic [6:0]  ref_ovr_err_thr;
  logic        ref_ovr_gear;
  logic        ref_freq_req, ref_cal_req, ref_cdr_req, ref_adapt_req;
  logic        ref_en, ref_chg, ref_cal, ref_iir_hold, ref_lock;
  logic [2:0]  ref_state;
  fail_e       ref_fail_code;
  logic [2:0]  ref_fail_state;
  logic [15:0] ref_restarts;
  logic [15:0] ref_rec_count_gray;
  logic [15:0] ref_rec_count;
  logic signed [7:0] ref_signal_level;
  logic [4:0]  ref_acq_band;
  logic [7:0]  ref_acq_fine;
  logic        ref_freq_done, ref_freq_fail;

  regs u_regs (
    .clk_i               (clk_ref_i),
    .rst_ni              (rst_ref_ni),
    .addr_i              (reg_addr_i),
    .wdata_i             (reg_wdata_i),
    .we_i                (reg_we_i),
    .rdata_o             (reg_rdata_o),
    .enable_o            (ref_enable),
    .monitor_enable_o    (ref_monitor_enable),
    .adapt_in_run_o      (ref_adapt_in_run),
    .prbs_mode_o         (ref_prbs_mode),
    .prbs_check_o        (ref_prbs_check),
    .prbs_gen_out_o      (ref_prbs_gen_out),
    .restart_o           (ref_restart),
    .clear_fail_o        (ref_clear_fail),
    .prbs_clear_toggle_o (ref_prbs_clear_toggle),
    .margin_toggle_o     (ref_margin_toggle),
    .ovr_enable_o        (ref_ovr_enable),
    .ovr_band_o          (ref_ovr_band),
    .ovr_fine_o          (ref_ovr_fine),
    .ovr_dt_o            (ref_ovr_dt),
    .ovr_iir_o           (ref_ovr_iir),
    .ovr_trim_o          (ref_ovr_trim),
    .ovr_err_thr_o       (ref_ovr_err_thr),
    .ovr_gear_o          (ref_ovr_gear),
    .lock_i              (lock_o),
    .state_i             (ref_state),
    .fail_code_i         (ref_fail_code),
    .fail_state_i        (ref_fail_state),
    .restarts_i          (ref_restarts),
    .freq_fail_i         (ref_freq_fail),
    .cal_fail_i          (ref_up.cal_fail),
    .cdr_locked_i        (ref_up.cdr_locked),
    .gear_i              (ref_up.gear),
    .prbs_synced_i       (ref_up.prbs_synced),
    .cal_done_i          (ref_up.cal_done),
    .adapt_done_i        (ref_up.adapt_done),
    .band_i              (band_o),
    .fine_i              (ref_up.fine),
    .dt_i                (ref_up.dt),
    .iir_i               (ref_up.iir),
    .err_thr_i           (ref_up.err_thr),
    .trim_i              ({trim_edge270_o, trim_edge90_o, trim_odd_o, trim_even_o}),
    .cal_saturated_i     (ref_up.cal_saturated),
    .err_zero_i          (ref_up.err_zero),
    .err_zero_saturated_i (ref_up.err_zero_saturated),
    .prbs_errors_i       (ref_up.prbs_errors),
    .eye_margin_i        (ref_up.eye_margin),
    .best_share_i        (ref_up.best_share),
    .best_tau_i          (ref_up.best_tau),
    .margin_echo_i        (ref_up.margin_echo),
    .margin_busy_i        (ref_up.margin_busy),
    .margin_done_i        (ref_up.margin_done),
    .margin_refused_i     (ref_up.margin_refused),
    .margin_unlocked_i    (ref_up.margin_unlocked),
    .margin_override_i    (ref_up.margin_override),
    .margin_aborted_i     (ref_up.margin_aborted),
    .margin_upper_i       (ref_up.margin_upper),
    .margin_upper_found_i (ref_up.margin_upper_found),
    .margin_lower_i       (ref_up.margin_lower),
    .margin_lower_found_i (ref_up.margin_lower_found)
  );

  seq #(
    .CmWaitCycles        (CmWaitCycles),
    .BiasTimeoutCycles   (BiasTimeoutCycles),
    .CalTimeoutCycles    (CalTimeoutCycles),
    .LockTimeoutCycles   (LockTimeoutCycles),
    .AdaptTimeoutCycles  (AdaptTimeoutCycles),
    .FailHoldCycles      (FailHoldCycles),
    .MonitorWindowCycles (MonitorWindowCycles),
    .MonitorMinVotes     (MonitorMinVotes),
    .FineGuardCodes      (FineGuardCodes),
    .FreqToleranceCounts (FreqToleranceCounts),
    .MonitorMinHits      (MonitorMinHits),
    .SignalFloorCodes    (SignalFloorCodes)
  ) u_seq (
    .clk_i            (clk_ref_i),
    .rst_ni           (rst_ref_ni),
    .enable_i         (ref_enable),
    .restart_i        (ref_restart),
    .monitor_enable_i (ref_monitor_enable),
    .clear_fail_i     (ref_clear_fail),
    .freq_done_i      (ref_freq_done),
    .freq_fail_i      (ref_freq_fail),
    .cal_echo_i       (ref_up.cal_echo),
    .cal_done_i       (ref_up.cal_done),
    .cal_fail_i       (ref_up.cal_fail),
    .cdr_echo_i       (ref_up.cdr_echo),
    .cdr_locked_i     (ref_up.cdr_locked),
    .adapt_echo_i     (ref_up.adapt_echo),
    .adapt_done_i     (ref_up.adapt_done),
    .vote_count_i     (ref_up.vote_count),
    .fine_i           (ref_up.fine),
    .rec_count_i      (ref_rec_count),
    .signal_hits_i    (ref_up.signal_hits),
    .signal_pauses_i  (ref_up.signal_pauses),
    .signal_level_i   (ref_signal_level),
    .freq_req_o       (ref_freq_req),
    .cal_req_o        (ref_cal_req),
    .cdr_req_o        (ref_cdr_req),
    .adapt_req_o      (ref_adapt_req),
    .en_o             (ref_en),
    .chg_o            (ref_chg),
    .cal_o            (ref_cal),
    .iir_hold_o       (ref_iir_hold),
    .lock_o           (ref_lock),
    .state_o          (ref_state),
    .fail_code_o      (ref_fail_code),
    .fail_state_o     (ref_fail_state),
    .restarts_o       (ref_restarts)
  );

  freq_acq #(
    .StartCycles        (FreqStartCycles),
    .BandWindowCycles   (BandWindowCycles),
    .FineWindowCycles   (FineWindowCycles),
    .RefineWindowCycles (RefineWindowCycles),
    .SettleCycles       (FreqSettleCycles),
    .FineGuardCodes     (FineGuardCodes),
    .MaxBandMoves       (MaxBandMoves)
  ) u_freq_acq (
    .clk_i              (clk_ref_i),
    .rst_ni             (rst_ref_ni),
    .req_i              (ref_freq_req),
    .rec_count_gray_i   (ref_rec_count_gray),
    .band_o             (ref_acq_band),
    .fine_o             (ref_acq_fine),
    .done_o             (ref_freq_done),
    .fail_o             (ref_freq_fail)
  );

  // Pass commands and overrides down
  always_comb begin
    ref_down                   = DownReset;
    ref_down.cal_req           = ref_cal_req;
    ref_down.cdr_req           = ref_cdr_req;
    ref_down.adapt_req         = ref_adapt_req;
    ref_down.adapt_in_run      = ref_adapt_in_run;
    ref_down.prbs_mode         = ref_prbs_mode;
    ref_down.prbs_check        = ref_prbs_check;
    ref_down.prbs_gen_out      = ref_prbs_gen_out;
    ref_down.prbs_clear_toggle = ref_prbs_clear_toggle;
    ref_down.acq_fine          = ref_acq_fine;
    ref_down.ovr_enable        = {ref_ovr_enable[6:5], ref_ovr_enable[3:1]};
    ref_down.ovr_fine          = ref_ovr_fine;
    ref_down.ovr_dt            = ref_ovr_dt;
    ref_down.ovr_iir           = ref_ovr_iir;
    ref_down.ovr_err_thr       = ref_ovr_err_thr;
    ref_down.ovr_gear          = ref_ovr_gear;
    ref_down.run               = lock_o;
    ref_down.margin_toggle     = ref_margin_toggle;
  end

  // Register the reference-domain outputs
  always_ff @(posedge clk_ref_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      en_o           <= 1'b0;
      chg_o          <= 1'b0;
      cal_o          <= 1'b0;
      iir_hold_o     <= 1'b0;
      lock_o         <= 1'b0;
      band_o         <= 5'd16;
      trim_even_o    <= '0;
      trim_odd_o     <= '0;
      trim_edge90_o  <= '0;
      trim_edge270_o <= '0;
    end else begin
      en_o           <= ref_en;
      chg_o          <= ref_chg;
      cal_o          <= ref_cal;
      iir_hold_o     <= ref_iir_hold;
      lock_o         <= ref_lock;
      band_o         <= ref_ovr_enable[0] ? ref_ovr_band : ref_acq_band;
      trim_even_o    <= ref_ovr_enable[4] ? ref_ovr_trim[0] : ref_up.trim[0];
      trim_odd_o     <= ref_ovr_enable[4] ? ref_ovr_trim[1] : ref_up.trim[1];
      trim_edge90_o  <= ref_ovr_enable[4] ? ref_ovr_trim[2] : ref_up.trim[2];
      trim_edge270_o <= ref_ovr_enable[4] ? ref_ovr_trim[3] : ref_up.trim[3];
    end
  end

  // Crossings

  down_t       rec_down;
  up_t         rec_up;
  logic [15:0] rec_count_q;
  logic [15:0] rec_count_gray_q;

  cdc_bus #(
    .Width      ($bits(down_t)),
    .ResetValue (DownReset)
  ) u_down_bus (
    .clk_src_i  (clk_ref_i),
    .rst_src_ni (rst_ref_ni),
    .src_data_i (ref_down),
    .clk_dst_i  (clk_rec_i),
    .rst_dst_ni (rst_rec_n),
    .dst_data_o (rec_down)
  );

  cdc_bus #(
    .Width      ($bits(up_t)),
    .ResetValue (UpReset)
  ) u_up_bus (
    .clk_src_i  (clk_rec_i),
    .rst_src_ni (rst_rec_n),
    .src_data_i (rec_up),
    .clk_dst_i  (clk_ref_i),
    .rst_dst_ni (rst_ref_ni),
    .dst_data_o (ref_up)
  );

  // Count recovered cycles in Gray code
  always_ff @(posedge clk_rec_i or negedge rst_rec_n) begin
    if (!rst_rec_n) begin
      rec_count_q      <= '0;
      rec_count_gray_q <= '0;
    end else begin
      rec_count_q      <= rec_count_q + 1'b1;
      rec_count_gray_q <= rec_count_q ^ (rec_count_q >> 1);
    end
  end

  sync_2ff #(.Width(16)) u_count_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_ni),
    .d_i    (rec_count_gray_q),
    .q_o    (ref_rec_count_gray)
  );

  // Decode the count for the run check, and the adapted level less the zero
  assign ref_rec_count    = gray_to_binary(ref_rec_count_gray);
  assign ref_signal_level = 8'(threshold_value(ref_up.err_thr)) - 8'(threshold_value(ref_up.err_zero));

  // Recovered domain

  logic [15:0]     rec_data, rec_edge;
  logic [1:0]      rec_err, rec_err_data, rec_err_prev;
  logic [7:0]      rec_cdr_fine;
  logic            rec_cdr_gear, rec_cdr_locked;
  logic [15:0]     rec_vote_count;
  logic            rec_cal_active, rec_cal_done, rec_cal_fail;
  logic [5:0]      rec_cal_iir_weight;
  logic            rec_cal_iir_sign;
  logic [3:0][5:0] rec_trim;
  logic [11:0]     rec_cal_saturated;
  logic            rec_cal_thr_active, rec_err_zero_saturated;
  logic [6:0]      rec_cal_thr_trial;
  logic signed [6:0] rec_err_zero;
  logic [3:0]      rec_share, rec_tau;
  logic            rec_adapt, rec_thr_force, rec_adapt_done;
  logic signed [6:0] rec_thr_force_code, rec_eye_margin;
  logic            rec_margin_toggle_q, rec_margin_hold, rec_margin_force, rec_margin_busy;
  logic            rec_margin_done, rec_margin_refused, rec_margin_unlocked, rec_margin_override;
  logic            rec_margin_aborted, rec_margin_upper_found, rec_margin_lower_found;
  logic signed [7:0] rec_margin_code, rec_margin_upper, rec_margin_lower;
  logic [3:0]      rec_best_share, rec_best_tau;
  logic [5:0]      rec_lms_dt_weight, rec_lms_iir_weight;
  logic            rec_lms_dt_sign, rec_lms_iir_sign;
  logic [6:0]      rec_lms_err_thr;
  logic [15:0]     rec_gen_word, rec_prbs_errors;
  logic            rec_prbs_synced;
  logic            rec_prbs_toggle_q;
  logic [15:0]     rec_signal_hits_q;
  logic [7:0]      rec_signal_pauses_q;
  logic            rec_signal_pause;

  word_pack #(.ErrSlot(ErrSlot)) u_word_pack (
    .clk_1g_i       (clk_1g_i),
    .rst_1g_ni      (rst_1g_n),
    .dmx_i          (dmx_i),
    .err_i          (err_i),
    .clk_rec_i      (clk_rec_i),
    .rst_rec_ni     (rst_rec_n),
    .rec_data_o     (rec_data),
    .rec_edge_o     (rec_edge),
    .rec_err_o      (rec_err),
    .rec_err_data_o (rec_err_data),
    .rec_err_prev_o (rec_err_prev)
  );

  cdr_int #(
    .PullInWords     (PullInWords),
    .LockWindowWords (LockWindowWords),
    .LockMinVotes    (LockMinVotes)
  ) u_cdr_int (
    .clk_i        (clk_rec_i),
    .rst_ni       (rst_rec_n),
    .req_i        (rec_down.cdr_req),
    .init_fine_i  (rec_down.acq_fine),
    .data_i       (rec_data),
    .edge_i       (rec_edge),
    .fine_o       (rec_cdr_fine),
    .gear_o       (rec_cdr_gear),
    .locked_o     (rec_cdr_locked),
    .vote_count_o (rec_vote_count)
  );

  offset_cal #(
    .SettleWords (CalSettleWords),
    .DwellWords  (CalDwellWords),
    .ThrSettleWords (DwellSettleWords)
  ) u_offset_cal (
    .clk_i        (clk_rec_i),
    .rst_ni       (rst_rec_n),
    .req_i        (rec_down.cal_req),
    .data_i       (rec_data),
    .edge_i       (rec_edge),
    .err_i        (rec_err),
    .iir_weight_i (iir_weight_o),
    .iir_sign_i   (iir_sign_o),
    .active_o     (rec_cal_active),
    .iir_weight_o (rec_cal_iir_weight),
    .iir_sign_o   (rec_cal_iir_sign),
    .trim_o       (rec_trim),
    .done_o       (rec_cal_done),
    .fail_o       (rec_cal_fail),
    .saturated_o  (rec_cal_saturated),
    .thr_active_o    (rec_cal_thr_active),
    .thr_trial_o     (rec_cal_thr_trial),
    .thr_zero_o      (rec_err_zero),
    .thr_saturated_o (rec_err_zero_saturated)
  );

  eq_search #(
    .FirstSettleWords (FirstSettleWords),
    .PointSettleWords (PointSettleWords),
    .DwellSettleWords (DwellSettleWords),
    .DwellWords       (DwellWords)
  ) u_eq_search (
    .clk_i            (clk_rec_i),
    .rst_ni           (rst_rec_n),
    .req_i            (rec_down.adapt_req),
    .run_adapt_i      (rec_down.adapt_in_run),
    .err_i            (rec_err),
    .err_data_i       (rec_err_data),
    .share_o          (rec_share),
    .tau_o            (rec_tau),
    .adapt_o          (rec_adapt),
    .thr_force_o      (rec_thr_force),
    .thr_force_code_o (rec_thr_force_code),
    .done_o           (rec_adapt_done),
    .best_margin_o    (rec_eye_margin),
    .best_share_o     (rec_best_share),
    .best_tau_o       (rec_best_tau)
  );

  // Take each monitor command on a toggle from the host
  always_ff @(posedge clk_rec_i or negedge rst_rec_n) begin
    if (!rst_rec_n) begin
      rec_margin_toggle_q <= 1'b0;
    end else begin
      rec_margin_toggle_q <= rec_down.margin_toggle;
    end
  end

  eye_mon #(
    .EdgeSettleWords (MarginSettleWords),
    .StepSettleWords (DwellSettleWords),
    .StepDwellWords  (MarginDwellWords)
  ) u_eye_mon (
    .clk_i              (clk_rec_i),
    .rst_ni             (rst_rec_n),
    .start_i            (rec_margin_toggle_q != rec_down.margin_toggle),
    .run_i              (rec_down.run),
    .override_i         (rec_down.ovr_enable[3]),
    .zero_i             (rec_err_zero),
    .err_i              (rec_err),
    .err_data_i         (rec_err_data),
    .hold_o             (rec_margin_hold),
    .force_o            (rec_margin_force),
    .force_code_o       (rec_margin_code),
    .busy_o             (rec_margin_busy),
    .done_o             (rec_margin_done),
    .refused_o          (rec_margin_refused),
    .refused_unlocked_o (rec_margin_unlocked),
    .refused_override_o (rec_margin_override),
    .aborted_o          (rec_margin_aborted),
    .upper_o            (rec_margin_upper),
    .upper_found_o      (rec_margin_upper_found),
    .lower_o            (rec_margin_lower),
    .lower_found_o      (rec_margin_lower_found)
  );

  // The monitor holds the LMS while it owns the error slicer
  sslms u_sslms (
    .clk_i            (clk_rec_i),
    .rst_ni           (rst_rec_n),
    .adapt_i          (rec_adapt && !rec_margin_hold),
    .share_i          (rec_share),
    .thr_force_i      (rec_thr_force || rec_margin_force),
    .thr_force_code_i (rec_margin_force ? rec_margin_code : 8'(rec_thr_force_code)),
    .thr_zero_i       (rec_err_zero),
    .err_i            (rec_err),
    .err_data_i       (rec_err_data),
    .err_prev_i       (rec_err_prev),
    .dt_weight_o      (rec_lms_dt_weight),
    .dt_sign_o        (rec_lms_dt_sign),
    .iir_weight_o     (rec_lms_iir_weight),
    .iir_sign_o       (rec_lms_iir_sign),
    .err_thr_o        (rec_lms_err_thr)
  );

  // Count error slicer hits on +1 decisions, and the words whose threshold is not the LMS's own.
  // The monitor's sweep pauses the signal check, which would read a swept threshold as a lost signal.
  assign rec_signal_pause = rec_thr_force || rec_margin_hold || rec_down.ovr_enable[3];

  always_ff @(posedge clk_rec_i or negedge rst_rec_n) begin
    if (!rst_rec_n) begin
      rec_signal_hits_q   <= '0;
      rec_signal_pauses_q <= '0;
    end else begin
      rec_signal_hits_q   <= rec_signal_hits_q + 16'(rec_err[0] && rec_err_data[0])
                                               + 16'(rec_err[1] && rec_err_data[1]);
      rec_signal_pauses_q <= rec_signal_pauses_q + 8'(rec_signal_pause);
    end
  end

  // Clear the error count on each toggle from the host
  always_ff @(posedge clk_rec_i or negedge rst_rec_n) begin
    if (!rst_rec_n) begin
      rec_prbs_toggle_q <= 1'b0;
    end else begin
      rec_prbs_toggle_q <= rec_down.prbs_clear_toggle;
    end
  end

  prbs u_prbs (
    .clk_i          (clk_rec_i),
    .rst_ni         (rst_rec_n),
    .mode_i         (rec_down.prbs_mode),
    .gen_enable_i   (rec_down.prbs_gen_out),
    .check_enable_i (rec_down.prbs_check),
    .clear_i        (rec_prbs_toggle_q != rec_down.prbs_clear_toggle),
    .data_i         (rec_data),
    .gen_word_o     (rec_gen_word),
    .synced_o       (rec_prbs_synced),
    .errors_o       (rec_prbs_errors)
  );

  // Register the recovered-domain outputs
  always_ff @(posedge clk_rec_i or negedge rst_rec_n) begin
    if (!rst_rec_n) begin
      word_o       <= '0;
      fine_o       <= 8'd128;
      gear_o       <= 1'b1;
      dt_weight_o  <= '0;
      dt_sign_o    <= 1'b0;
      iir_weight_o <= '0;
      iir_sign_o   <= 1'b0;
      iir_tau_o    <= 4'd8;
      err_thr_o    <= '0;
    end else begin
      word_o <= rec_down.prbs_gen_out ? rec_gen_word : rec_data;
      fine_o <= rec_down.ovr_enable[0] ? rec_down.ovr_fine : rec_cdr_fine;
      gear_o <= rec_down.ovr_enable[4] ? rec_down.ovr_gear : rec_cdr_gear;
      if (rec_down.ovr_enable[1]) begin
        {dt_sign_o, dt_weight_o} <= rec_down.ovr_dt;
      end else begin
        dt_weight_o <= rec_cal_active ? 6'd0 : rec_lms_dt_weight;
        dt_sign_o   <= rec_cal_active ? 1'b0 : rec_lms_dt_sign;
      end
      if (rec_down.ovr_enable[2]) begin
        {iir_tau_o, iir_sign_o, iir_weight_o} <= rec_down.ovr_iir;
      end else begin
        iir_weight_o <= rec_cal_active ? rec_cal_iir_weight : rec_lms_iir_weight;
        iir_sign_o   <= rec_cal_active ? rec_cal_iir_sign : rec_lms_iir_sign;
        iir_tau_o    <= rec_tau;
      end
      // An override stays raw, so the host places the threshold without the zero
      if (rec_down.ovr_enable[3]) begin
        err_thr_o <= rec_down.ovr_err_thr;
      end else begin
        err_thr_o <= rec_cal_thr_active ? rec_cal_thr_trial : rec_lms_err_thr;
      end
    end
  end

  // Pass results and codes up
  always_comb begin
    rec_up               = UpReset;
    rec_up.cal_echo      = rec_down.cal_req;
    rec_up.cal_done      = rec_cal_done;
    rec_up.cal_fail      = rec_cal_fail;
    rec_up.cal_saturated = rec_cal_saturated;
    rec_up.err_zero      = threshold_port(rec_err_zero);
    rec_up.err_zero_saturated = rec_err_zero_saturated;
    rec_up.trim          = rec_trim;
    rec_up.cdr_echo      = rec_down.cdr_req;
    rec_up.cdr_locked    = rec_cdr_locked;
    rec_up.gear          = gear_o;
    rec_up.fine          = fine_o;
    rec_up.vote_count    = rec_vote_count;
    rec_up.signal_hits   = rec_signal_hits_q;
    rec_up.signal_pauses = rec_signal_pauses_q;
    rec_up.adapt_echo    = rec_down.adapt_req;
    rec_up.adapt_done    = rec_adapt_done;
    rec_up.eye_margin    = rec_eye_margin;
    rec_up.best_share    = rec_best_share;
    rec_up.best_tau      = rec_best_tau;
    rec_up.dt            = {dt_sign_o, dt_weight_o};
    rec_up.iir           = {iir_tau_o, iir_sign_o, iir_weight_o};
    rec_up.err_thr       = err_thr_o;
    rec_up.prbs_synced   = rec_prbs_synced;
    rec_up.prbs_errors   = rec_prbs_errors;
    rec_up.margin_echo   = rec_margin_toggle_q;
    rec_up.margin_busy   = rec_margin_busy;
    rec_up.margin_done   = rec_margin_done;
    rec_up.margin_refused  = rec_margin_refused;
    rec_up.margin_unlocked = rec_margin_unlocked;
    rec_up.margin_override = rec_margin_override;
    rec_up.margin_aborted  = rec_margin_aborted;
    rec_up.margin_upper    = rec_margin_upper;
    rec_up.margin_upper_found = rec_margin_upper_found;
    rec_up.margin_lower    = rec_margin_lower;
    rec_up.margin_lower_found = rec_margin_lower_found;
  end

endmodule
