// PRBS testbench
module tb_prbs #(
  parameter bit Standalone = 1'b1
);

  localparam int unsigned SyncWords = 4;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        mode, gen_enable, check_enable, clear;
  logic [15:0] data;
  logic [15:0] gen_word;
  logic        synced;
  logic [15:0] errors;

  int checks;
  int failures;
  bit bench_done;

  always #1.0 clk = ~clk;

  prbs #(.SyncWords(SyncWords)) dut (
    .clk_i          (clk),
    .rst_ni         (rst_n),
    .mode_i         (mode),
    .gen_enable_i   (gen_enable),
    .check_enable_i (check_enable),
    .clear_i        (clear),
    .data_i         (data),
    .gen_word_o     (gen_word),
    .synced_o       (synced),
    .errors_o       (errors)
  );

  // Serial reference generator, one bit at a time
  logic [30:0] reference;

  function automatic logic serial_bit(logic use_31);
    logic b;
    b         = use_31 ? reference[27] ^ reference[30] : reference[5] ^ reference[6];
    reference = {reference[29:0], b};
    return b;
  endfunction

  function automatic logic [15:0] serial_word(logic use_31);
    logic [15:0] w;
    for (int i = 0; i < 16; i++) w[i] = serial_bit(use_31);
    return w;
  endfunction

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("prbs: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // Generator against the serial reference from the same seed
  task automatic generator_case(logic use_31);
    int          mismatches;
    logic [15:0] words [256];
    int          repeat_errors;
    @(negedge clk);
    rst_n      = 1'b0;
    mode       = use_31;
    gen_enable = 1'b1;
    @(negedge clk);
    rst_n     = 1'b1;
    reference = '1;
    mismatches = 0;
    @(negedge clk);
    for (int w = 0; w < 256; w++) begin
      words[w] = gen_word;
      if (gen_word != serial_word(use_31)) mismatches++;
      @(negedge clk);
    end
    check($sformatf("PRBS%0d generator matches the polynomial", use_31 ? 31 : 7), mismatches == 0,
          $sformatf("%0d of 256 words differ", mismatches));
    if (!use_31) begin
      repeat_errors = 0;
      for (int n = 0; n < 16 * 256 - 127; n++) begin
        if (words[n / 16][n % 16] != words[(n + 127) / 16][(n + 127) % 16]) repeat_errors++;
      end
      check("PRBS7 repeats every 127 bits", repeat_errors == 0, $sformatf("%0d bits differ", repeat_errors));
    end
  endtask

  // Checker on a shifted stream with single-bit errors injected
  task automatic checker_case(logic use_31, int injected);
    int sync_words, placed;
    @(negedge clk);
    rst_n        = 1'b0;
    mode         = use_31;
    check_enable = 1'b1;
    @(negedge clk);
    rst_n     = 1'b1;
    reference = 31'h2345_6789;
    for (int i = 0; i < 1000; i++) void'(serial_bit(use_31));
    sync_words = -1;
    for (int w = 0; w < 64; w++) begin
      data = serial_word(use_31);
      @(negedge clk);
      if (synced && sync_words < 0) sync_words = w;
    end
    check($sformatf("PRBS%0d checker synchronises", use_31 ? 31 : 7), sync_words >= 0
          && sync_words <= int'(SyncWords) + 1 && errors == '0,
          $sformatf("after %0d words, %0d errors", sync_words, errors));
    placed = 0;
    for (int w = 0; w < 40 * injected; w++) begin
      data = serial_word(use_31);
      if (w % 37 == 5 && placed < injected) begin
        data[(w * 7) % 16] = ~data[(w * 7) % 16];
        placed++;
      end
      @(negedge clk);
    end
    for (int w = 0; w < 2; w++) begin
      data = serial_word(use_31);
      @(negedge clk);
    end
    check($sformatf("PRBS%0d counts injected errors exactly", use_31 ? 31 : 7),
          int'(errors) == injected && synced, $sformatf("%0d counted, %0d injected", errors, injected));
  endtask

  initial begin
    int lost;
    bench_done   = 1'b0;
    checks       = 0;
    failures     = 0;
    mode         = 1'b0;
    gen_enable   = 1'b0;
    check_enable = 1'b0;
    clear        = 1'b0;
    data         = '0;
    rst_n        = 1'b0;

    generator_case(1'b0);
    generator_case(1'b1);
    checker_case(1'b0, 37);
    checker_case(1'b1, 53);

    // Clear the count
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    check("clear zeroes the count", errors == '0, $sformatf("%0d", errors));

    // Garbage drops sync, then clean data brings it back
    lost = 0;
    for (int w = 0; w < 16; w++) begin
      data = 16'(w * 40503 + 12345);
      @(negedge clk);
      if (!synced) lost = 1;
    end
    for (int w = 0; w < 16; w++) begin
      data = serial_word(1'b1);
      @(negedge clk);
    end
    check("garbage drops sync and clean data regains it", lost == 1 && synced, "");

    $display("prbs: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
