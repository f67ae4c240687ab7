// Register and word path testbench of rx_ctrl
module tb_rx_ctrl #(
  parameter bit Standalone = 1'b1
);

  logic        clk_ref = 1'b0;
  logic        clk_1g  = 1'b0;
  logic        clk_rec = 1'b0;
  logic        rst_n;
  logic [15:0] dmx;
  logic        err;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  logic [15:0] word;
  logic        lock;
  logic [15:0] reg_rdata;
  logic        en, chg, cal, gear, dt_sign, iir_sign, iir_hold;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [5:0]  dt_weight, iir_weight;
  logic [3:0]  iir_tau;
  logic [5:0]  trim_even, trim_odd, trim_edge90, trim_edge270;
  logic [6:0]  err_thr;

  // Demux stream: PRBS7 in time order, with errors on request
  logic [6:0]  prbs_q;
  int          inject;

  int checks;
  int failures;
  bit bench_done;

  always #2.0 clk_ref = ~clk_ref;
  always #0.5 clk_1g  = ~clk_1g;
  always #1.0 clk_rec = ~clk_rec;

  rx_ctrl dut (
    .clk_ref_i      (clk_ref),
    .rst_ref_ni     (rst_n),
    .clk_1g_i       (clk_1g),
    .dmx_i          (dmx),
    .err_i          (err),
    .clk_rec_i      (clk_rec),
    .word_o         (word),
    .lock_o         (lock),
    .reg_addr_i     (reg_addr),
    .reg_wdata_i    (reg_wdata),
    .reg_we_i       (reg_we),
    .reg_rdata_o    (reg_rdata),
    .en_o           (en),
    .chg_o          (chg),
    .cal_o          (cal),
    .gear_o         (gear),
    .band_o         (band),
    .fine_o         (fine),
    .dt_weight_o    (dt_weight),
    .dt_sign_o      (dt_sign),
    .iir_weight_o   (iir_weight),
    .iir_sign_o     (iir_sign),
    .iir_tau_o      (iir_tau),
    .trim_even_o    (trim_even),
    .trim_odd_o     (trim_odd),
    .trim_edge90_o  (trim_edge90),
    .trim_edge270_o (trim_edge270),
    .err_thr_o      (err_thr),
    .iir_hold_o     (iir_hold)
  );

  // Eight bits a demux word: even bits in dout0..3, odd bits in dout4..7
  always @(posedge clk_1g) begin
    logic [7:0] bits;
    for (int i = 0; i < 8; i++) begin
      logic b;
      b       = prbs_q[6] ^ prbs_q[5];
      prbs_q  = {prbs_q[5:0], b};
      bits[i] = b;
    end
    if (inject > 0) begin
      bits[3] = ~bits[3];
      inject--;
    end
    for (int i = 0; i < 4; i++) begin
      dmx[i]      <= bits[2*i];
      dmx[4 + i]  <= bits[2*i + 1];
      dmx[8 + i]  <= bits[2*i];
      dmx[12 + i] <= bits[2*i + 1];
    end
    err <= 1'b0;
  end

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("rx_ctrl: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic write(logic [5:0] address, logic [15:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read(logic [5:0] address, output logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    #0.1;
    value = reg_rdata;
  endtask

  initial begin
    logic [15:0] value;
    logic [15:0] words [8];
    int          bad;
    bench_done = 1'b0;
    checks     = 0;
    failures   = 0;
    prbs_q     = 7'h5a;
    inject     = 0;
    dmx        = '0;
    err        = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    reg_we     = 1'b0;
    rst_n      = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;

    // Reset values
    read(6'h00, value);
    check("control resets to enable, monitor, adapt, check", value == 16'h0017, $sformatf("%04h", value));
    read(6'h0e, value);
    check("error zero resets to 0", value == 16'h0000, $sformatf("%04h", value));
    for (int address = 6'h19; address <= 6'h1b; address++) begin
      read(6'(address), value);
      check($sformatf("monitor register %02h resets to 0", address), value == 16'h0000, $sformatf("%04h", value));
    end
    repeat (4) @(negedge clk_ref);
    check("bring-up starts from reset", en && chg && !cal && !lock, "");

    // Stop the lane and override every code
    write(6'h00, 16'h0016);
    write(6'h11, {8'd77, 8'd5});
    write(6'h12, 16'h0045);
    write(6'h13, {4'd0, 4'd3, 8'h21});
    write(6'h14, {2'd0, 6'h27, 2'd0, 6'h0b});
    write(6'h15, {2'd0, 6'h31, 2'd0, 6'h02});
    write(6'h16, 16'h014a);
    write(6'h10, 16'h007f);
    repeat (100) @(negedge clk_ref);
    check("disable holds the VCO", !en && !chg && !lock, "");
    check("band and fine overrides reach the ports", band == 5'd5 && fine == 8'd77,
          $sformatf("band %0d fine %0d", band, fine));
    check("tap overrides reach the ports", {dt_sign, dt_weight} == 7'h45 && {iir_tau, iir_sign, iir_weight} == 11'h1a1,
          $sformatf("dt %0h iir %0h", {dt_sign, dt_weight}, {iir_tau, iir_sign, iir_weight}));
    check("trim overrides reach the ports", trim_even == 6'h0b && trim_odd == 6'h27 && trim_edge90 == 6'h02
          && trim_edge270 == 6'h31, "");
    check("threshold and gear overrides reach the ports", err_thr == 7'h4a && gear, "");
    read(6'h05, value);
    check("band and fine read back", value == {8'd77, 3'd0, 5'd5}, $sformatf("%04h", value));
    read(6'h07, value);
    check("IIR code reads back", value == 16'h0321, $sformatf("%04h", value));

    // A monitor command while the lane is off is refused for want of lock
    write(6'h18, 16'h0001);
    read(6'h19, value);
    check("monitor command reads busy until taken", value == 16'h0001, $sformatf("%04h", value));
    repeat (40) @(negedge clk_ref);
    read(6'h19, value);
    check("monitor command refused while not locked", value == 16'h0034, $sformatf("%04h", value));

    // Release the overrides
    write(6'h10, 16'h0000);
    repeat (100) @(negedge clk_ref);
    check("released codes return to the engines", band == 5'd16 && fine == 8'd128 && dt_weight == '0
          && trim_even == '0 && err_thr == '0 && !gear, $sformatf("band %0d fine %0d", band, fine));

    // Check the demux stream through the word path
    repeat (50) @(negedge clk_ref);
    read(6'h02, value);
    check("checker locks on PRBS7 through the demux order", value[9], $sformatf("status %04h", value));
    read(6'h0c, value);
    check("no errors on the clean stream", value == 16'd0, $sformatf("%0d", value));
    @(negedge clk_1g);
    inject = 3;
    repeat (100) @(negedge clk_ref);
    read(6'h0c, value);
    check("three injected errors read back", value == 16'd3, $sformatf("%0d", value));
    write(6'h01, 16'h0004);
    repeat (20) @(negedge clk_ref);
    read(6'h0c, value);
    check("host clears the error count", value == 16'd0, $sformatf("%0d", value));

    // Generator on the word output
    write(6'h00, 16'h0036);
    repeat (50) @(negedge clk_ref);
    for (int w = 0; w < 8; w++) begin
      @(posedge clk_rec);
      #0.1;
      words[w] = word;
    end
    bad = 0;
    for (int n = 7; n < 128; n++) begin
      if (words[n / 16][n % 16] != (words[(n - 6) / 16][(n - 6) % 16] ^ words[(n - 7) / 16][(n - 7) % 16])) bad++;
    end
    check("word output carries the PRBS7 generator", bad == 0 && words[0] != words[1],
          $sformatf("%0d bits break the polynomial", bad));

    $display("rx_ctrl: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
