// Offset calibration testbench
module tb_offset_cal #(
  parameter bit Standalone = 1'b1
);
  import rx_pkg::*;

  localparam int unsigned SettleWords    = 64;
  localparam int unsigned DwellWords     = 64;
  localparam int unsigned ThrSettleWords = 8;
  localparam int unsigned WorstWords     = cal_words(SettleWords, DwellWords, ThrSettleWords);
  localparam int unsigned LatencyWords   = 20;
  localparam int unsigned ThrLatencyWords = 6;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        req;
  logic [15:0] data, edge_bits;
  logic [5:0]  iir_weight;
  logic        iir_sign;
  logic        active;
  logic [5:0]  cal_iir_weight;
  logic        cal_iir_sign;
  logic [3:0][5:0] trim;
  logic        done, fail;
  logic [11:0] saturated;
  logic [1:0]  err;
  logic        thr_active;
  logic [6:0]  thr_trial;
  logic signed [6:0] thr_zero;
  logic        thr_saturated;

  // Slicer model: native trip points, IIR pair offset, noise
  real trip_mv [4];
  real iir_offset_mv;
  real err_trip_mv;
  real noise_mv;
  int  rng_state;

  // Codes reach the slicers after the crossing and output registers
  logic [5:0] trim_pipe   [LatencyWords][4];
  logic [5:0] weight_pipe [LatencyWords];
  logic       sign_pipe   [LatencyWords];
  logic [6:0] thr_pipe    [ThrLatencyWords];

  int  checks;
  int  failures;
  bit  bench_done;

  always #1.0 clk = ~clk;

  offset_cal #(
    .SettleWords    (SettleWords),
    .DwellWords     (DwellWords),
    .ThrSettleWords (ThrSettleWords)
  ) dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .req_i        (req),
    .data_i       (data),
    .edge_i       (edge_bits),
    .err_i        (err),
    .iir_weight_i (iir_weight),
    .iir_sign_i   (iir_sign),
    .active_o     (active),
    .iir_weight_o (cal_iir_weight),
    .iir_sign_o   (cal_iir_sign),
    .trim_o       (trim),
    .done_o       (done),
    .fail_o       (fail),
    .saturated_o  (saturated),
    .thr_active_o    (thr_active),
    .thr_trial_o     (thr_trial),
    .thr_zero_o      (thr_zero),
    .thr_saturated_o (thr_saturated)
  );

  function automatic real signed_trim(logic [5:0] code);
    return code[5] ? -real'(code[4:0]) : real'(code[4:0]);
  endfunction

  function automatic real signed_threshold(logic [6:0] code);
    return code[6] ? -real'(code[5:0]) : real'(code[5:0]);
  endfunction

  // Uniform draw from a fixed-seed generator
  function automatic real uniform();
    rng_state = rng_state ^ (rng_state << 13);
    rng_state = rng_state ^ (rng_state >>> 17);
    rng_state = rng_state ^ (rng_state << 5);
    return real'(rng_state & 32'hffff) / 65536.0;
  endfunction

  // Input-referred trip point with the summer offset of the IIR pair
  function automatic real effective_trip(int s, logic [5:0] weight, logic sign);
    return trip_mv[s] - (sign ? -1.0 : 1.0) * iir_offset_mv * real'(weight) / 63.0;
  endfunction

  // Decide every sample with the inputs shorted
  always @(posedge clk) begin
    logic [5:0] applied [4];
    logic [5:0] weight_now;
    logic       sign_now;
    for (int k = LatencyWords - 1; k > 0; k--) begin
      for (int s = 0; s < 4; s++) trim_pipe[k][s] = trim_pipe[k-1][s];
      weight_pipe[k] = weight_pipe[k-1];
      sign_pipe[k]   = sign_pipe[k-1];
    end
    for (int s = 0; s < 4; s++) trim_pipe[0][s] = trim[s];
    weight_pipe[0] = active ? cal_iir_weight : iir_weight;
    sign_pipe[0]   = active ? cal_iir_sign : iir_sign;
    for (int k = ThrLatencyWords - 1; k > 0; k--) thr_pipe[k] = thr_pipe[k-1];
    thr_pipe[0] = thr_active ? thr_trial : 7'd0;
    for (int s = 0; s < 4; s++) applied[s] = trim_pipe[LatencyWords-1][s];
    weight_now = weight_pipe[LatencyWords-1];
    sign_now   = sign_pipe[LatencyWords-1];
    for (int i = 0; i < 8; i++) begin
      for (int s = 0; s < 4; s++) begin
        real noise;
        bit  one;
        noise = noise_mv * (uniform() + uniform() + uniform() - 1.5) * 2.0;
        one   = noise > effective_trip(s, weight_now, sign_now) + 2.0 * signed_trim(applied[s]);
        case (s)
          0: data[2*i]          <= one;
          1: data[2*i + 1]      <= one;
          2: edge_bits[2*i]     <= one;
          default: edge_bits[2*i + 1] <= one;
        endcase
      end
    end
    // Decide two error samples a word, at the IIR weight in use like the data slicers
    for (int j = 0; j < 2; j++) begin
      real noise;
      noise = noise_mv * (uniform() + uniform() + uniform() - 1.5) * 2.0;
      err[j] <= noise > err_trip_mv - (sign_now ? -1.0 : 1.0) * iir_offset_mv * real'(weight_now) / 63.0
                        + 2.0 * signed_threshold(thr_pipe[ThrLatencyWords-1]);
    end
  end

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("offset_cal: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // Calibrate and return the words it took
  task automatic calibrate(output int words, output bit ended);
    @(negedge clk);
    rst_n = 1'b0;
    req   = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (LatencyWords + 4) @(negedge clk);
    req    = 1'b1;
    words  = 0;
    ended  = 1'b0;
    for (int i = 0; i < 2 * WorstWords && !ended; i++) begin
      @(negedge clk);
      words++;
      ended = done;
    end
  endtask

  // Residual trip point at a weight in use, after the trim has passed the pipe
  task automatic residual_at(logic [5:0] weight, logic sign, output real worst_mv);
    @(negedge clk);
    iir_weight = weight;
    iir_sign   = sign;
    repeat (LatencyWords + 4) @(negedge clk);
    worst_mv = 0.0;
    for (int s = 0; s < 4; s++) begin
      real r;
      r = effective_trip(s, weight, sign) + 2.0 * signed_trim(trim[s]);
      if (r < 0.0) r = -r;
      if (r > worst_mv) worst_mv = r;
    end
  endtask

  // Check the zero found for a planted error slicer trip point
  task automatic check_zero(string name, real trip_mv);
    real residual;
    residual = trip_mv + 2.0 * real'(thr_zero);
    check($sformatf("error zero at %.1f mV", trip_mv), residual > -3.0 && residual < 3.0 && !thr_saturated,
          $sformatf("%s, zero %0d, residual %.1f mV", name, thr_zero, residual));
  endtask

  initial begin
    int  words;
    bit  ended;
    real worst;
    bench_done = 1'b0;
    checks     = 0;
    failures   = 0;
    rng_state  = 32'h1234_5678;
    noise_mv   = 1.0;
    iir_weight = '0;
    iir_sign   = 1'b0;
    data       = '0;
    edge_bits  = '0;
    err        = '0;
    for (int k = 0; k < ThrLatencyWords; k++) thr_pipe[k] = '0;
    for (int k = 0; k < LatencyWords; k++) begin
      for (int s = 0; s < 4; s++) trim_pipe[k][s] = '0;
      weight_pipe[k] = '0;
      sign_pipe[k]   = 1'b0;
    end
    $display("offset_cal: worst case %0d words", WorstWords);

    // Offsets inside the range, with 9 mV from the IIR pair at full weight
    trip_mv[0]    = 13.0;
    trip_mv[1]    = -27.4;
    trip_mv[2]    = 41.0;
    trip_mv[3]    = -49.0;
    iir_offset_mv = 9.0;
    err_trip_mv   = 31.3;
    calibrate(words, ended);
    check("in range ends without a flag", ended && !fail && saturated == '0,
          $sformatf("%0d words of %0d worst, saturated %03h", words, WorstWords, saturated));
    check("in range ends inside the worst count", words <= WorstWords, $sformatf("%0d words", words));
    check_zero("in range", err_trip_mv);
    for (int s = 0; s < 4; s++) begin
      real zero_res;
      zero_res = trip_mv[s] + 2.0 * real'($signed(dut.points_q[0][s]));
      check($sformatf("slicer %0d trim at zero weight", s), zero_res > -3.0 && zero_res < 3.0,
            $sformatf("trim %0d, residual %.1f mV", $signed(dut.points_q[0][s]), zero_res));
    end
    for (int w = 0; w < 64; w += 21) begin
      residual_at(6'(w), 1'b0, worst);
      check($sformatf("interpolated at weight +%0d", w), worst < 3.5, $sformatf("worst residual %.1f mV", worst));
      residual_at(6'(w), 1'b1, worst);
      check($sformatf("interpolated at weight -%0d", w), worst < 3.5, $sformatf("worst residual %.1f mV", worst));
    end

    // The same without the full-weight points: the IIR pair's offset stays
    begin
      real r;
      r = effective_trip(0, 6'd63, 1'b0) + 2.0 * real'($signed(dut.points_q[0][0]));
      $display("offset_cal: with the zero-weight trim alone at weight +63, slicer 0 would keep %.1f mV", r);
    end

    // Error slicer below zero, and beyond the threshold range, which is flagged but not a failure
    err_trip_mv = -20.0;
    calibrate(words, ended);
    check_zero("trims in range", err_trip_mv);
    err_trip_mv = 140.0;
    calibrate(words, ended);
    check("error zero beyond -63 saturates", ended && !fail && thr_saturated && thr_zero == -7'sd63,
          $sformatf("zero %0d, flag %0d, fail %0d", thr_zero, thr_saturated, fail));

    // Offsets beyond the range in both directions
    trip_mv[1]  = -75.0;
    trip_mv[2]  = 80.0;
    err_trip_mv = -140.0;
    calibrate(words, ended);
    check("beyond range flags a failure", ended && fail, $sformatf("%0d words, saturated %03h", words, saturated));
    check("beyond range ends inside the worst count", words <= WorstWords, $sformatf("%0d words", words));
    check("beyond range flags exactly slicers 1 and 2", saturated == 12'h666, $sformatf("saturated %03h", saturated));
    check("error zero beyond +63 saturates", thr_saturated && thr_zero == 7'sd63,
          $sformatf("zero %0d, flag %0d", thr_zero, thr_saturated));

    $display("offset_cal: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
