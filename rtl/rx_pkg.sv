// Training logic package
package rx_pkg;

  // Failure codes in the FAIL register
  typedef enum logic [3:0] {
    FailNone          = 4'd0,
    FailBiasTimeout   = 4'd1,
    FailFreqRange     = 4'd2,
    FailCalTimeout    = 4'd3,
    FailCalRange      = 4'd4,
    FailLockTimeout   = 4'd5,
    FailAdaptTimeout  = 4'd6,
    FailNoTransitions = 4'd7,
    FailFineRail      = 4'd8,
    FailFrequency     = 4'd9,
    FailNoSignal      = 4'd10
  } fail_e;

  // Commands and overrides into the recovered-clock domain
  typedef struct packed {
    logic        cal_req;
    logic        cdr_req;
    logic        adapt_req;
    logic        adapt_in_run;
    logic        prbs_mode;
    logic        prbs_check;
    logic        prbs_gen_out;
    logic        prbs_clear_toggle;
    logic [7:0]  acq_fine;
    logic [4:0]  ovr_enable;
    logic [7:0]  ovr_fine;
    logic [6:0]  ovr_dt;
    logic [10:0] ovr_iir;
    logic [6:0]  ovr_err_thr;
    logic        ovr_gear;
    logic        run;
    logic        margin_toggle;
  } down_t;

  // Results and codes back to the reference domain
  typedef struct packed {
    logic           cal_echo;
    logic           cal_done;
    logic           cal_fail;
    logic [11:0]    cal_saturated;
    logic [6:0]     err_zero;
    logic           err_zero_saturated;
    logic [3:0][5:0] trim;
    logic           cdr_echo;
    logic           cdr_locked;
    logic           gear;
    logic [7:0]     fine;
    logic [15:0]    vote_count;
    logic [15:0]    signal_hits;
    logic [7:0]     signal_pauses;
    logic           adapt_echo;
    logic           adapt_done;
    logic [6:0]     eye_margin;
    logic [3:0]     best_share;
    logic [3:0]     best_tau;
    logic [6:0]     dt;
    logic [10:0]    iir;
    logic [6:0]     err_thr;
    logic           prbs_synced;
    logic [15:0]    prbs_errors;
    logic           margin_echo;
    logic           margin_busy;
    logic           margin_done;
    logic           margin_refused;
    logic           margin_unlocked;
    logic           margin_override;
    logic           margin_aborted;
    logic [7:0]     margin_upper;
    logic           margin_upper_found;
    logic [7:0]     margin_lower;
    logic           margin_lower_found;
  } up_t;

  // Reset values of both buses: mid fine code, mid tau, acquisition gear
  function automatic down_t down_reset();
    down_t value;
    value          = '0;
    value.acq_fine = 8'd128;
    value.ovr_fine = 8'd128;
    value.ovr_iir  = {4'd8, 7'd0};
    return value;
  endfunction

  function automatic up_t up_reset();
    up_t value;
    value          = '0;
    value.gear     = 1'b1;
    value.fine     = 8'd128;
    value.iir      = {4'd8, 7'd0};
    value.best_tau = 4'd8;
    return value;
  endfunction

  // Points of the share and tau search: 12 coarse, 8 around the best, 2 on tau
  localparam int unsigned SearchPoints = 22;

  // Fine search: upper bits in short windows, then 16 codes in long windows
  localparam int unsigned FineCoarseWindows = 5;
  localparam int unsigned FineRefineWindows = 4;

  // Worst-case fine search with its band moves, reference cycles
  function automatic int unsigned fine_search_cycles(int unsigned fine_window, int unsigned refine_window,
                                                     int unsigned settle_cycles, int unsigned band_moves);
    return (band_moves + 1) * FineCoarseWindows * (fine_window + settle_cycles + 1)
           + FineRefineWindows * (refine_window + settle_cycles + 1);
  endfunction

  // Worst-case frequency acquisition, reference cycles
  function automatic int unsigned freq_acq_cycles(int unsigned start_cycles, int unsigned band_window,
                                                  int unsigned fine_window, int unsigned refine_window,
                                                  int unsigned settle_cycles, int unsigned band_moves);
    return start_cycles + 2 + 7 * (band_window + settle_cycles + 1)
           + fine_search_cycles(fine_window, refine_window, settle_cycles, band_moves);
  endfunction

  // Worst-case offset calibration in recovered-clock words, the error zero pass included
  function automatic int unsigned cal_words(int unsigned settle_words, int unsigned dwell_words,
                                            int unsigned thr_settle_words);
    return 3 * 6 * (settle_words + dwell_words) + settle_words + 6 * thr_settle_words + 7 * dwell_words + 2;
  endfunction

  // Threshold code in sign and magnitude, as at err_thr_o
  function automatic logic [6:0] threshold_port(logic signed [6:0] code);
    return (code < 0) ? {1'b1, 6'(-code)} : {1'b0, code[5:0]};
  endfunction

  // Signed value of a sign-and-magnitude threshold code
  function automatic logic signed [6:0] threshold_value(logic [6:0] port);
    return port[6] ? -$signed({1'b0, port[5:0]}) : $signed({1'b0, port[5:0]});
  endfunction

  // Binary value of a Gray count
  function automatic logic [15:0] gray_to_binary(logic [15:0] gray);
    logic [15:0] value;
    for (int i = 0; i < 16; i++) begin
      value[i] = ^(gray >> i);
    end
    return value;
  endfunction

  // Threshold plus the error slicer zero, saturating at plus and minus 63
  function automatic logic signed [6:0] threshold_sum(logic signed [7:0] code, logic signed [6:0] zero);
    logic signed [8:0] sum;
    sum = 9'(code) + 9'(zero);
    if (sum > 9'sd63) return 7'sd63;
    if (sum < -9'sd63) return -7'sd63;
    return sum[6:0];
  endfunction

  // Worst-case CDR lock, recovered-clock words
  function automatic int unsigned lock_words(int unsigned pull_in_words, int unsigned window_words);
    return pull_in_words + 4 * window_words;
  endfunction

  // Worst-case share and tau search, recovered-clock words
  function automatic int unsigned search_words(int unsigned first_settle_words, int unsigned point_settle_words,
                                               int unsigned dwell_settle_words, int unsigned dwell_words);
    return first_settle_words + 2 * SearchPoints
           + (SearchPoints + 1) * (point_settle_words + 7 * (dwell_settle_words + dwell_words));
  endfunction

  // Words at 500 MHz into reference cycles at 250 MHz, with a margin of 2
  function automatic int unsigned words_to_timeout(int unsigned words);
    return words;
  endfunction

endpackage
