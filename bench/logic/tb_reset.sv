// Reset test of rx_ctrl
module tb_reset;

  localparam int unsigned OutputBits = 16 + 1 + 16 + 1 + 1 + 1 + 1 + 5 + 8 + 6 + 1 + 6 + 1 + 4 + 4 * 6 + 7 + 1;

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

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] ever_unknown;
  int                    samples;

  // Clocks from one divider: 250 MHz reference, 1 GHz and 500 MHz aligned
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

  assign outputs = {word, lock, reg_rdata, en, chg, cal, gear, band, fine, dt_weight, dt_sign, iir_weight,
                    iir_sign, iir_tau, trim_even, trim_odd, trim_edge90, trim_edge270, err_thr, iir_hold};

  // Record every output bit that is ever x or z
  always @(negedge clk_rec) begin
    if (samples >= 0) begin
      for (int i = 0; i < OutputBits; i++) begin
        if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
      end
      samples++;
    end
  end

  // Demux data and error bit at defined values
  always @(posedge clk_1g) begin
    dmx <= {dmx[14:0], dmx[15] ^ dmx[13] ^ dmx[12] ^ dmx[10]};
    err <= dmx[3];
  end

  initial begin
    int unknown;
    samples      = -1;
    ever_unknown = '0;
    dmx          = 16'hace1;
    err          = 1'b0;
    reg_addr     = '0;
    reg_wdata    = '0;
    reg_we       = 1'b0;
    rst_n        = 1'b0;
    $display("reset: reset asserted with clocks running");
    #20.0;
    samples = 0;
    #40.0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    $display("reset: reset released, stepping through every register address");

    // Read every address, then let the sequencer run
    for (int a = 0; a < 64; a++) begin
      @(negedge clk_ref);
      reg_addr = 6'(a);
    end
    reg_addr = '0;
    repeat (3000) @(negedge clk_ref);

    unknown = 0;
    for (int i = 0; i < OutputBits; i++) begin
      if (ever_unknown[i]) unknown++;
    end
    $display("reset: %0d samples of %0d output bits, sequencer state %0d, band %0d, fine %0d",
             samples, OutputBits, dut.u_seq.state_q, band, fine);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
