// CDR integral path testbench
module tb_cdr_int #(
  parameter bit Standalone = 1'b1
);
  import rx_pkg::*;

  localparam int unsigned PullInWords     = 512;
  localparam int unsigned LockWindowWords = 256;
  localparam real         FineStep        = 0.06 / 256.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        req;
  logic [7:0]  init_fine;
  logic [15:0] data, edge_bits;
  logic [7:0]  fine;
  logic        gear, locked;
  logic [15:0] vote_count;

  // Phase model: clock lateness in UI, data rate offset, proportional path
  typedef enum int {ModeLoop, ModeAllUp, ModeAllDown, ModeToggle, ModePairs} mode_e;
  mode_e mode;
  real   phase_ui;
  real   ppm;
  logic [6:0] prbs_q;
  logic  next_bit;
  int    rng_state;

  int checks;
  int failures;
  bit bench_done;

  always #1.0 clk = ~clk;

  cdr_int #(
    .PullInWords     (PullInWords),
    .LockWindowWords (LockWindowWords)
  ) dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .req_i        (req),
    .init_fine_i  (init_fine),
    .data_i       (data),
    .edge_i       (edge_bits),
    .fine_o       (fine),
    .gear_o       (gear),
    .locked_o     (locked),
    .vote_count_o (vote_count)
  );

  function automatic real jitter();
    rng_state = rng_state ^ (rng_state << 13);
    rng_state = rng_state ^ (rng_state >>> 17);
    rng_state = rng_state ^ (rng_state << 5);
    return 0.02 * (real'(rng_state & 32'hffff) / 65536.0 - 0.5);
  endfunction

  function automatic logic prbs_bit();
    logic b;
    b      = prbs_q[6] ^ prbs_q[5];
    prbs_q = {prbs_q[5:0], b};
    return b;
  endfunction

  // Sample one word of data and edges, then move the phase
  always @(posedge clk) begin
    logic [16:0] bits;
    logic [15:0] edges;
    int          net;
    bits[0] = next_bit;
    for (int k = 1; k <= 16; k++) begin
      case (mode)
        ModeToggle: bits[k] = ~bits[k-1];
        ModePairs:  bits[k] = (k % 4 == 0 || k % 4 == 1) ? 1'b0 : 1'b1;
        default:    bits[k] = prbs_bit();
      endcase
    end
    if (mode == ModePairs) bits[0] = 1'b0;
    net = 0;
    for (int k = 0; k < 16; k++) begin
      logic late;
      case (mode)
        ModeAllUp:   late = 1'b1;
        ModeAllDown: late = 1'b0;
        default:     late = (phase_ui + jitter()) > 0.0;
      endcase
      edges[k] = (bits[k] != bits[k+1]) ? (late ? bits[k+1] : bits[k]) : bits[k];
      if (k > 0 && bits[k-1] == bits[k] && bits[k] != bits[k+1]) net += late ? 1 : -1;
    end
    data      <= bits[15:0];
    edge_bits <= edges;
    next_bit   = bits[16];
    phase_ui   = phase_ui + 16.0 * (ppm * 1e-6 - (real'(fine) - 128.0) * FineStep)
                 - real'(net) * (gear ? 1.0 / 64.0 : 1.0 / 256.0);
  end

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("cdr_int: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic start(mode_e new_mode, logic [7:0] fine_code);
    @(negedge clk);
    req       = 1'b0;
    mode      = new_mode;
    init_fine = fine_code;
    phase_ui  = 0.3;
    repeat (4) @(negedge clk);
    req = 1'b1;
  endtask

  // Lock at a data rate offset and compare the mean fine code with the offset
  task automatic loop_case(real offset_ppm);
    int  gear_words, lock_words_seen;
    real sum, mean, expected;
    ppm = offset_ppm;
    start(ModeLoop, 8'd128);
    gear_words      = -1;
    lock_words_seen = -1;
    sum             = 0.0;
    for (int w = 0; w < 16384; w++) begin
      @(negedge clk);
      if (!gear && gear_words < 0) gear_words = w;
      if (locked && lock_words_seen < 0) lock_words_seen = w;
      if (w >= 12288) sum += real'(fine);
    end
    mean     = sum / 4096.0;
    expected = 128.0 + ppm * 1e-6 / FineStep;
    check($sformatf("%.0f ppm gear switch after pull-in", ppm), gear_words >= int'(PullInWords) - 2
          && gear_words <= int'(PullInWords) + 2, $sformatf("tracking gear at word %0d", gear_words));
    check($sformatf("%.0f ppm lock inside the worst count", ppm), lock_words_seen > 0
          && lock_words_seen <= int'(lock_words(PullInWords, LockWindowWords)),
          $sformatf("locked at word %0d of %0d", lock_words_seen, lock_words(PullInWords, LockWindowWords)));
    check($sformatf("%.0f ppm mean fine code", ppm), mean > expected - 0.35 && mean < expected + 0.35,
          $sformatf("mean %.2f, expected %.2f", mean, expected));
    check($sformatf("%.0f ppm phase held", ppm), phase_ui > -0.1 && phase_ui < 0.1,
          $sformatf("phase %.3f UI", phase_ui));
  endtask

  initial begin
    bit   wrapped;
    logic [15:0] votes_before;
    bench_done = 1'b0;
    checks     = 0;
    failures   = 0;
    rng_state  = 32'h0bad_cafe;
    prbs_q     = 7'h7f;
    next_bit   = 1'b0;
    phase_ui   = 0.0;
    ppm        = 0.0;
    mode       = ModeLoop;
    req        = 1'b0;
    init_fine  = 8'd128;
    data       = '0;
    edge_bits  = '0;
    rst_n      = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    loop_case(200.0);
    loop_case(-200.0);

    // Clamp at the upper rail
    start(ModeAllUp, 8'd250);
    wrapped = 1'b0;
    for (int w = 0; w < 20000; w++) begin
      @(negedge clk);
      if (fine < 8'd250) wrapped = 1'b1;
    end
    check("upper rail clamps the fine code", fine == 8'd255 && !wrapped,
          $sformatf("fine %0d, accumulator %0h", fine, dut.acc_q));
    check("upper rail clamps the accumulator", dut.acc_q == {8'hff, 14'h3fff}, $sformatf("%0h", dut.acc_q));

    // Clamp at the lower rail
    start(ModeAllDown, 8'd5);
    wrapped = 1'b0;
    for (int w = 0; w < 20000; w++) begin
      @(negedge clk);
      if (fine > 8'd5) wrapped = 1'b1;
    end
    check("lower rail clamps the fine code", fine == 8'd0 && !wrapped,
          $sformatf("fine %0d, accumulator %0h", fine, dut.acc_q));

    // Alternating bits cast no vote, pairs of bits do
    start(ModeToggle, 8'd128);
    repeat (8) @(negedge clk);
    votes_before = vote_count;
    repeat (1000) @(negedge clk);
    check("1010 pattern casts no vote", vote_count == votes_before,
          $sformatf("%0d votes in 1000 words", 16'(vote_count - votes_before)));
    start(ModePairs, 8'd128);
    repeat (8) @(negedge clk);
    votes_before = vote_count;
    repeat (1000) @(negedge clk);
    check("0011 pattern votes on every transition", 16'(vote_count - votes_before) == 16'd8000,
          $sformatf("%0d votes in 1000 words", 16'(vote_count - votes_before)));

    $display("cdr_int: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
