// Eye-margin monitor testbench
module tb_eye_mon #(
  parameter bit Standalone = 1'b1
);

  localparam int unsigned EdgeSettleWords = 64;
  localparam int unsigned StepSettleWords = 8;
  localparam int unsigned StepDwellWords  = 32;
  localparam int unsigned LatencyWords    = 4;
  localparam int unsigned SweepWords      = 2 * EdgeSettleWords + 127 * StepDwellWords + 126 * StepSettleWords;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              start, run, override;
  logic signed [6:0] zero;
  logic [1:0]        err, err_data;
  logic              hold, force_thr;
  logic signed [7:0] force_code;
  logic              busy, done, refused, refused_unlocked, refused_override, aborted;
  logic signed [7:0] upper, lower;
  logic              upper_found, lower_found;

  // Planted eye in threshold codes at the port, and the slicer's own offset in codes
  real upper_level, lower_level, slicer_offset;
  int  port_pipe [LatencyWords];
  int  rng_state;

  int checks;
  int failures;
  bit bench_done;

  always #1.0 clk = ~clk;

  eye_mon #(
    .EdgeSettleWords (EdgeSettleWords),
    .StepSettleWords (StepSettleWords),
    .StepDwellWords  (StepDwellWords)
  ) u_mon (
    .clk_i              (clk),
    .rst_ni             (rst_n),
    .start_i            (start),
    .run_i              (run),
    .override_i         (override),
    .zero_i             (zero),
    .err_i              (err),
    .err_data_i         (err_data),
    .hold_o             (hold),
    .force_o            (force_thr),
    .force_code_o       (force_code),
    .busy_o             (busy),
    .done_o             (done),
    .refused_o          (refused),
    .refused_unlocked_o (refused_unlocked),
    .refused_override_o (refused_override),
    .aborted_o          (aborted),
    .upper_o            (upper),
    .upper_found_o      (upper_found),
    .lower_o            (lower),
    .lower_found_o      (lower_found)
  );

  function automatic int next_random();
    rng_state = rng_state * 1103515245 + 12345;
    return (rng_state >>> 16) & 32'h7fff;
  endfunction

  // Error slicer on two samples a word, the threshold arriving a few words late
  always @(posedge clk) begin
    int  port;
    real level, trip;
    port = force_thr ? int'(force_code) + int'(zero) : 20;
    for (int k = LatencyWords - 1; k > 0; k--) port_pipe[k] <= port_pipe[k-1];
    port_pipe[0] <= port;
    trip = slicer_offset + real'(port_pipe[LatencyWords-1]);
    for (int j = 0; j < 2; j++) begin
      logic bit_value;
      bit_value = next_random() % 2;
      // The inner level turns up on one sample in four, the rest lie 3 to 24 codes further out
      level = (next_random() % 4 == 0) ? 0.0 : 3.0 + real'(next_random() % 22);
      level = bit_value ? upper_level + level : lower_level - level;
      err_data[j] <= bit_value;
      err[j]      <= (level > trip);
    end
  end

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("eye_mon: %-48s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic command();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Sweep once and count the words it was busy and forcing
  task automatic sweep(output int busy_words, output int force_words, output int hold_after);
    busy_words  = 0;
    force_words = 0;
    hold_after  = 0;
    command();
    while (busy && busy_words < 2 * SweepWords) begin
      busy_words++;
      if (force_thr) force_words++;
      if (hold && !force_thr && force_words > 0) hold_after++;
      @(negedge clk);
    end
  endtask

  task automatic planted(string name, real upper_at, real lower_at, real offset, int zero_code,
                         int upper_expected, bit upper_found_expected, int lower_expected,
                         bit lower_found_expected);
    int busy_words, force_words, hold_after;
    upper_level   = upper_at;
    lower_level   = lower_at;
    slicer_offset = offset;
    zero          = 7'(zero_code);
    sweep(busy_words, force_words, hold_after);
    check({name, ": done"}, done && !aborted && !refused && !busy, "");
    check({name, ": upper edge"}, int'(upper) == upper_expected && upper_found == upper_found_expected,
          $sformatf("%0d, found %0d, expected %0d", upper, upper_found, upper_expected));
    check({name, ": lower edge"}, int'(lower) == lower_expected && lower_found == lower_found_expected,
          $sformatf("%0d, found %0d, expected %0d", lower, lower_found, lower_expected));
  endtask

  initial begin
    int busy_words, force_words, hold_after;
    bench_done = 1'b0;
    checks     = 0;
    failures   = 0;
    rng_state  = 7;
    start      = 1'b0;
    run        = 1'b1;
    override   = 1'b0;
    zero       = '0;
    upper_level   = 30.0;
    lower_level   = -30.0;
    slicer_offset = 0.0;
    for (int k = 0; k < LatencyWords; k++) port_pipe[k] = 20;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check("idle after reset", !busy && !hold && !force_thr && !done && !refused && !aborted, "");

    // Edges planted at codes from the slicer's own zero, which the zero input cancels
    planted("open eye, zero +5", 15.5, -19.5, -5.0, 5, 15, 1'b1, -19, 1'b1);
    planted("upper edge further out, zero -7", 33.4, -2.2, 7.0, -7, 33, 1'b1, -2, 1'b1);
    planted("lower edge further out, zero -7", 2.2, -33.4, 7.0, -7, 2, 1'b1, -33, 1'b1);
    planted("closed eye", -3.5, 4.5, 0.0, 0, -4, 1'b1, 5, 1'b1);
    planted("upper level beyond the port", 75.0, -20.0, -5.0, 5, 58, 1'b0, -20, 1'b1);
    planted("lower level beyond the port", 20.0, -75.0, 4.0, -4, 19, 1'b1, -59, 1'b0);

    // The sweep takes a fixed count of words, and the LMS stays held past its end
    upper_level = 20.0;
    lower_level = -20.0;
    zero        = '0;
    sweep(busy_words, force_words, hold_after);
    check("sweep length is fixed by counts", busy_words == SweepWords,
          $sformatf("%0d words, %0d expected", busy_words, SweepWords));
    check("threshold forced from the first settle to the last dwell",
          force_words == EdgeSettleWords + 127 * StepDwellWords + 126 * StepSettleWords,
          $sformatf("%0d words", force_words));
    check("LMS held while the threshold settles back", hold_after == EdgeSettleWords, $sformatf("%0d words", hold_after));

    // A command during a sweep is ignored
    command();
    repeat (500) @(negedge clk);
    command();
    repeat (10) @(negedge clk);
    check("command during a sweep ignored", busy && !refused, "");
    while (busy) @(negedge clk);
    check("sweep then completes", done, "");

    // Refusals
    run = 1'b0;
    command();
    repeat (4) @(negedge clk);
    check("refused while not locked", refused && refused_unlocked && !refused_override && !busy && !hold && !done, "");
    run      = 1'b1;
    override = 1'b1;
    command();
    repeat (4) @(negedge clk);
    check("refused while the threshold is overridden", refused && !refused_unlocked && refused_override && !busy
          && !hold, "");
    override = 1'b0;

    // Leaving run aborts and releases the threshold and the LMS
    command();
    repeat (1000) @(negedge clk);
    check("busy and forcing before the abort", busy && hold && force_thr && !refused, "");
    run = 1'b0;
    repeat (2) @(negedge clk);
    check("leaving run aborts", aborted && !done && !busy && !hold && !force_thr, "");
    run = 1'b1;

    // An override taken during a sweep aborts it too
    command();
    repeat (1000) @(negedge clk);
    override = 1'b1;
    repeat (2) @(negedge clk);
    check("threshold override aborts", aborted && !done && !busy && !hold, "");
    override = 1'b0;

    $display("eye_mon: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
