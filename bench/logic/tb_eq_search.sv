// LMS and share-tau search testbench
module tb_eq_search #(
  parameter bit Standalone = 1'b1
);
  import rx_pkg::*;

  localparam int unsigned FirstSettleWords = 8192;
  localparam int unsigned PointSettleWords = 1024;
  localparam int unsigned DwellSettleWords = 8;
  localparam int unsigned DwellWords       = 64;
  localparam int unsigned ErrSlot          = 2;
  localparam int unsigned WorstWords       = search_words(FirstSettleWords, PointSettleWords,
                                                          DwellSettleWords, DwellWords);
  localparam int unsigned TimeoutWords     = 2 * WorstWords;
  localparam int unsigned LatencyWords     = 4;
  localparam int unsigned Cursors          = 8;
  localparam real         TapStepMv        = 75.0 / 63.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        search_req;
  logic        lms_alone;
  logic [3:0]  alone_share;
  logic        alone_force;
  logic signed [6:0] alone_force_code;
  logic signed [6:0] thr_zero;
  logic [1:0]  err, err_data, err_prev;
  logic [3:0]  share, tau;
  logic        search_adapt, thr_force, done;
  logic signed [6:0] thr_force_code, best_margin;
  logic [3:0]  best_share, best_tau;
  logic [5:0]  dt_weight, iir_weight;
  logic        dt_sign, iir_sign;
  logic [6:0]  err_thr;

  // Channel: main cursor and post-cursors in mV
  real main_mv;
  real post_mv [1:Cursors];
  real err_trip_mv;
  logic [6:0] prbs_q;
  logic [Cursors:0] history;
  int  rng_state;

  // Codes reach the summer a few words late
  logic [5:0] dt_pipe [LatencyWords];
  logic       dt_sign_pipe [LatencyWords];
  logic [5:0] iir_pipe [LatencyWords];
  logic       iir_sign_pipe [LatencyWords];
  logic [3:0] tau_pipe [LatencyWords];
  logic [6:0] thr_pipe [LatencyWords];

  int checks;
  int failures;
  bit bench_done;

  always #1.0 clk = ~clk;

  eq_search #(
    .FirstSettleWords (FirstSettleWords),
    .PointSettleWords (PointSettleWords),
    .DwellSettleWords (DwellSettleWords),
    .DwellWords       (DwellWords)
  ) u_search (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .req_i            (search_req),
    .run_adapt_i      (1'b1),
    .err_i            (err),
    .err_data_i       (err_data),
    .share_o          (share),
    .tau_o            (tau),
    .adapt_o          (search_adapt),
    .thr_force_o      (thr_force),
    .thr_force_code_o (thr_force_code),
    .done_o           (done),
    .best_margin_o    (best_margin),
    .best_share_o     (best_share),
    .best_tau_o       (best_tau)
  );

  sslms u_lms (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .adapt_i          (lms_alone ? 1'b1 : search_adapt),
    .share_i          (lms_alone ? alone_share : share),
    .thr_force_i      (lms_alone ? alone_force : thr_force),
    .thr_force_code_i (8'(lms_alone ? alone_force_code : thr_force_code)),
    .thr_zero_i       (thr_zero),
    .err_i            (err),
    .err_data_i       (err_data),
    .err_prev_i       (err_prev),
    .dt_weight_o      (dt_weight),
    .dt_sign_o        (dt_sign),
    .iir_weight_o     (iir_weight),
    .iir_sign_o       (iir_sign),
    .err_thr_o        (err_thr)
  );

  // IIR tap response at cursor k for a tau code, a unit DC sum
  function automatic real iir_cursor(int k, int tau_code);
    real tau_ui, a;
    tau_ui = 0.6 + 5.9 * real'(tau_code) / 15.0;
    a      = $exp(-1.0 / tau_ui);
    return (1.0 - a) * (a ** real'(k - 1));
  endfunction

  function automatic real signed_code(logic [6:0] code);
    return code[6] ? -real'(code[5:0]) : real'(code[5:0]);
  endfunction

  // Summer output at a decision with the codes in use
  function automatic real summer_mv(logic [Cursors:0] bits, logic [5:0] dt_w, logic dt_s, logic [5:0] iir_w,
                                    logic iir_s, logic [3:0] tau_code);
    real y;
    y = main_mv * (bits[0] ? 1.0 : -1.0);
    for (int k = 1; k <= Cursors; k++) begin
      real d;
      d = bits[k] ? 1.0 : -1.0;
      y = y + post_mv[k] * d;
      y = y - (iir_s ? -1.0 : 1.0) * real'(iir_w) * TapStepMv * iir_cursor(k, int'(tau_code)) * d;
      if (k == 1) y = y - (dt_s ? -1.0 : 1.0) * real'(dt_w) * TapStepMv * d;
    end
    return y;
  endfunction

  function automatic real uniform();
    rng_state = rng_state ^ (rng_state << 13);
    rng_state = rng_state ^ (rng_state >>> 17);
    rng_state = rng_state ^ (rng_state << 5);
    return real'(rng_state & 32'hffff) / 65536.0;
  endfunction

  // Send one word and slice the two error samples
  always @(posedge clk) begin
    for (int k = LatencyWords - 1; k > 0; k--) begin
      dt_pipe[k]       = dt_pipe[k-1];
      dt_sign_pipe[k]  = dt_sign_pipe[k-1];
      iir_pipe[k]      = iir_pipe[k-1];
      iir_sign_pipe[k] = iir_sign_pipe[k-1];
      tau_pipe[k]      = tau_pipe[k-1];
      thr_pipe[k]      = thr_pipe[k-1];
    end
    dt_pipe[0]       = dt_weight;
    dt_sign_pipe[0]  = dt_sign;
    iir_pipe[0]      = iir_weight;
    iir_sign_pipe[0] = iir_sign;
    tau_pipe[0]      = tau;
    thr_pipe[0]      = err_thr;
    for (int i = 0; i < 16; i++) begin
      logic b;
      b       = prbs_q[6] ^ prbs_q[5];
      prbs_q  = {prbs_q[5:0], b};
      history = {history[Cursors-1:0], b};
      if (i == 2 * ErrSlot || i == 8 + 2 * ErrSlot) begin
        real y;
        int  j;
        j = (i < 8) ? 0 : 1;
        y = summer_mv(history, dt_pipe[LatencyWords-1], dt_sign_pipe[LatencyWords-1], iir_pipe[LatencyWords-1],
                      iir_sign_pipe[LatencyWords-1], tau_pipe[LatencyWords-1]) + (uniform() - 0.5);
        err[j]      <= y > err_trip_mv + 2.0 * signed_code(thr_pipe[LatencyWords-1]);
        err_data[j] <= history[0];
        err_prev[j] <= history[1];
      end
    end
  end

  // Inner edge of the +1 level over PRBS7 with cursor 1 cancelled by the total weight
  function automatic real model_edge(int share_code, int tau_code);
    real  per_code, total, edge_mv;
    logic [6:0] state;
    logic [Cursors:0] bits;
    per_code = TapStepMv * ((1.0 - real'(share_code) / 8.0) + real'(share_code) / 8.0 * iir_cursor(1, tau_code));
    total    = post_mv[1] / per_code;
    if (total > 63.0) total = 63.0;
    state   = 7'h7f;
    bits    = '0;
    edge_mv = 1.0e9;
    for (int n = 0; n < 127 + Cursors; n++) begin
      logic b;
      b     = state[6] ^ state[5];
      state = {state[5:0], b};
      bits  = {bits[Cursors-1:0], b};
      if (n >= Cursors && b) begin
        real y;
        y = main_mv;
        for (int k = 1; k <= Cursors; k++) begin
          real d;
          d = bits[k] ? 1.0 : -1.0;
          y = y + post_mv[k] * d - real'(share_code) / 8.0 * total * TapStepMv * iir_cursor(k, tau_code) * d;
          if (k == 1) y = y - (1.0 - real'(share_code) / 8.0) * total * TapStepMv * d;
        end
        if (y < edge_mv) edge_mv = y;
      end
    end
    return edge_mv;
  endfunction

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("eq_search: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // Integer code of the LMS threshold alone
  function automatic int lms_code();
    return (int'(u_lms.thr_q) + 128) >>> 8;
  endfunction

  function automatic string port_text(logic [6:0] code);
    return $sformatf("%0d", code[6] ? -int'(code[5:0]) : int'(code[5:0]));
  endfunction

  task automatic reset_all();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  initial begin
    int  words;
    real best_model, chosen_model;
    int  best_model_share, best_model_tau;
    bit  wrapped;
    int  code;
    bench_done  = 1'b0;
    checks      = 0;
    failures    = 0;
    rng_state   = 32'h2468_ace1;
    prbs_q      = 7'h7f;
    history     = '0;
    search_req  = 1'b0;
    lms_alone   = 1'b1;
    alone_share = 4'd0;
    alone_force = 1'b0;
    alone_force_code = '0;
    thr_zero    = '0;
    err_trip_mv = 0.0;
    err         = '0;
    err_data    = '0;
    err_prev    = '0;
    for (int k = 0; k < LatencyWords; k++) begin
      dt_pipe[k]       = '0;
      dt_sign_pipe[k]  = 1'b0;
      iir_pipe[k]      = '0;
      iir_sign_pipe[k] = 1'b0;
      tau_pipe[k]      = 4'd8;
      thr_pipe[k]      = '0;
    end
    main_mv = 100.0;
    post_mv[1] = 30.0;
    for (int k = 2; k <= Cursors; k++) post_mv[k] = 12.0 * $exp(-real'(k - 2) / 2.0);
    $display("eq_search: worst case %0d words, time-out %0d words", WorstWords, TimeoutWords);

    // LMS with the DT tap alone
    reset_all();
    repeat (FirstSettleWords) @(negedge clk);
    check("LMS settles the DT weight on cursor 1", !dt_sign && dt_weight >= 6'd23 && dt_weight <= 6'd27
          && iir_weight == '0, $sformatf("dt %0d, expected %.1f", dt_weight, post_mv[1] / TapStepMv));
    check("LMS settles the threshold on the +1 level", err_thr >= 7'd48 && err_thr <= 7'd52,
          $sformatf("threshold code %0d, expected 50", err_thr));

    // LMS clamps at full weight
    post_mv[1] = 120.0;
    wrapped    = 1'b0;
    for (int w = 0; w < FirstSettleWords; w++) begin
      @(negedge clk);
      if (w > FirstSettleWords / 2 && dt_weight < 6'd60) wrapped = 1'b1;
    end
    check("LMS clamps the total weight at 63", dt_weight == 6'd63 && !dt_sign && !wrapped,
          $sformatf("dt %0d sign %0d", dt_weight, dt_sign));
    post_mv[1] = 30.0;

    // Search from reset
    reset_all();
    lms_alone  = 1'b0;
    search_req = 1'b1;
    words      = -1;
    for (int w = 0; w < int'(TimeoutWords) && words < 0; w++) begin
      @(negedge clk);
      if (done) words = w;
    end
    check("search ends", words > 0, $sformatf("%0d words", words));
    check("search ends well inside its time-out", words > 0 && real'(words) <= 0.6 * real'(TimeoutWords),
          $sformatf("%0d of %0d words (%.0f%%)", words, TimeoutWords, 100.0 * real'(words) / real'(TimeoutWords)));

    // Compare the chosen point with the best of the whole grid
    best_model = -1.0e9;
    best_model_share = 0;
    best_model_tau   = 0;
    for (int s = 0; s <= 8; s++) begin
      for (int t = 0; t < 16; t++) begin
        real e;
        e = model_edge(s, t);
        if (e > best_model) begin
          best_model       = e;
          best_model_share = s;
          best_model_tau   = t;
        end
      end
    end
    chosen_model = model_edge(int'(best_share), int'(best_tau));
    begin
      real coarse_best;
      coarse_best = -1.0e9;
      for (int s = 1; s <= 7; s += 3) begin
        for (int t = 1; t <= 13; t += 4) begin
          if (model_edge(s, t) > coarse_best) coarse_best = model_edge(s, t);
        end
      end
      $display("eq_search: best of the coarse grid alone %.1f mV", coarse_best);
    end
    $display("eq_search: chosen share %0d tau %0d, measured edge %0d mV; grid best share %0d tau %0d",
             best_share, best_tau, 2 * best_margin, best_model_share, best_model_tau);
    check("chosen point within 4 mV of the grid best", chosen_model >= best_model - 4.0,
          $sformatf("model edge %.1f mV at the choice, %.1f mV at the best", chosen_model, best_model));
    check("measured edge agrees with the model", 2.0 * real'(best_margin) >= chosen_model - 6.0
          && 2.0 * real'(best_margin) <= chosen_model + 6.0,
          $sformatf("%0d mV against %.1f mV", 2 * best_margin, chosen_model));
    check("codes at the chosen point", share == best_share && tau == best_tau, "");

    // LMS threshold plus the error slicer zero, from the codes the search left
    search_req  = 1'b0;
    lms_alone   = 1'b1;
    err_trip_mv = -20.0;
    thr_zero    = 7'sd10;
    repeat (PointSettleWords) @(negedge clk);
    // The port shows the code of one word before
    code = lms_code();
    @(negedge clk);
    check("applied threshold is LMS plus the zero", err_thr == threshold_port(7'(code + 10)),
          $sformatf("port %0s, LMS %0d, zero %0d", port_text(err_thr), code, thr_zero));
    check("LMS on the +1 level with the zero added", lms_code() >= 48 && lms_code() <= 52,
          $sformatf("LMS %0d, expected 50", lms_code()));

    // The sum saturates at +63, and the LMS stops where the sum does
    err_trip_mv = -40.0;
    thr_zero    = 7'sd20;
    wrapped     = 1'b0;
    for (int w = 0; w < PointSettleWords; w++) begin
      @(negedge clk);
      if (w > 4 && lms_code() > 43) wrapped = 1'b1;
    end
    check("sum held at +63 without wind-up", err_thr == 7'd63 && lms_code() == 43 && !wrapped,
          $sformatf("port %0s, LMS %0d", port_text(err_thr), lms_code()));

    // A negative zero lets the LMS pass 63, up to the same rail of the port as before
    err_trip_mv = 40.0;
    thr_zero    = -7'sd20;
    main_mv     = 140.0;
    repeat (4 * PointSettleWords) @(negedge clk);
    check("LMS past 63 with a negative zero", lms_code() >= 68 && lms_code() <= 72
          && err_thr >= 7'd48 && err_thr <= 7'd52, $sformatf("port %0s, LMS %0d, expected 70", port_text(err_thr), lms_code()));
    main_mv = 100.0;

    // Forced codes saturate at both ends
    alone_force      = 1'b1;
    alone_force_code = -7'sd60;
    thr_zero         = -7'sd10;
    repeat (2) @(negedge clk);
    check("forced sum saturates at -63", err_thr == 7'h7f, $sformatf("port %0s", port_text(err_thr)));
    alone_force_code = 7'sd60;
    thr_zero         = 7'sd10;
    repeat (2) @(negedge clk);
    check("forced sum saturates at +63", err_thr == 7'h3f, $sformatf("port %0s", port_text(err_thr)));
    alone_force_code = 7'sd5;
    thr_zero         = -7'sd12;
    repeat (2) @(negedge clk);
    check("forced sum inside the range", err_thr == 7'h47, $sformatf("port %0s", port_text(err_thr)));
    alone_force = 1'b0;
    thr_zero    = '0;

    $display("eq_search: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
