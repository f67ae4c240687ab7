// Bring-up testbench of rx_ctrl with behavioural analog blocks
module tb_bringup #(
  parameter bit Standalone = 1'b1
);
  import rx_pkg::*;

  localparam int unsigned Cursors = 6;
  localparam real         TapStepMv = 75.0 / 63.0;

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

  // Lane model: VCO band table, data rate offset, slicer trip points, channel
  real  base_hz;
  real  ppm;
  real  half_1g_ns;
  real  phase_ui;
  real  trip_mv [4];
  real  err_trip_mv;
  real  main_mv;
  real  post_mv [1:Cursors];
  bit   host_quiet;
  logic [6:0] prbs_q;
  logic [Cursors+1:0] history;
  logic rec_toggle;
  int   rng_state;

  int checks;
  int failures;
  bit bench_done;

  always #2.0 clk_ref = ~clk_ref;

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

  function automatic real uniform();
    rng_state = rng_state ^ (rng_state << 13);
    rng_state = rng_state ^ (rng_state >>> 17);
    rng_state = rng_state ^ (rng_state << 5);
    return real'(rng_state & 32'hffff) / 65536.0;
  endfunction

  function automatic real magnitude_code(logic [5:0] code);
    return code[5] ? -real'(code[4:0]) : real'(code[4:0]);
  endfunction

  // Ring frequency: 3.6% band steps, 6% fine range
  function automatic real vco_hz(logic [4:0] band_code, logic [7:0] fine_code);
    return base_hz * (1.036 ** real'(band_code)) * (1.0 + 0.06 * (real'(fine_code) - 128.0) / 256.0);
  endfunction

  function automatic real iir_cursor(int k, logic [3:0] tau_code);
    real tau_ui, a;
    tau_ui = 0.6 + 5.9 * real'(tau_code) / 15.0;
    a      = $exp(-1.0 / tau_ui);
    return (1.0 - a) * (a ** real'(k - 1));
  endfunction

  // Next source bit, with the pattern of an idle channel when the host is quiet
  function automatic logic source_bit();
    logic b;
    b      = prbs_q[6] ^ prbs_q[5];
    prbs_q = {prbs_q[5:0], b};
    return host_quiet ? ~history[0] : b;
  endfunction

  // Clocks from the ring while en is high: 1 GHz is VCO/4, 500 MHz every other rising edge
  always begin
    if (en === 1'b1) begin
      half_1g_ns = 0.5e9 * 4.0 / vco_hz(band, fine);
      #(half_1g_ns);
      clk_1g = ~clk_1g;
      if (clk_1g) begin
        rec_toggle = ~rec_toggle;
        clk_rec    = rec_toggle;
      end
    end else begin
      #(1.0);
    end
  end

  // One demux word a 1 GHz cycle
  always @(posedge clk_1g) begin
    logic [7:0] data_bits, edge_bits;
    logic       error_bit;
    real        rate_ratio;
    int         net;
    rate_ratio = 8.0e9 * (1.0 + ppm * 1e-6) / (2.0 * vco_hz(band, fine));
    phase_ui   = phase_ui + 8.0 * (rate_ratio - 1.0);
    net        = 0;
    error_bit  = 1'b0;
    for (int i = 0; i < 8; i++) begin
      logic previous;
      // Slip a bit when the sampling phase leaves the UI
      if (phase_ui > 0.5) begin
        phase_ui = phase_ui - 1.0;
        history  = {history[Cursors:0], source_bit()};
      end
      if (phase_ui < -0.5) begin
        phase_ui = phase_ui + 1.0;
      end else begin
        history = {history[Cursors:0], source_bit()};
      end
      previous = history[1];
      if (cal === 1'b1) begin
        // Shorted inputs: each slicer sees its trip point, trim and noise
        real noise;
        noise = 1.0 * (uniform() + uniform() + uniform() - 1.5) * 2.0;
        data_bits[i] = noise > trip_mv[i % 2] + 2.0 * magnitude_code(i % 2 ? trim_odd : trim_even)
                       - (iir_sign ? -1.0 : 1.0) * 9.0 * real'(iir_weight) / 63.0;
        noise = 1.0 * (uniform() + uniform() + uniform() - 1.5) * 2.0;
        edge_bits[i] = noise > trip_mv[2 + i % 2] + 2.0 * magnitude_code(i % 2 ? trim_edge270 : trim_edge90)
                       - (iir_sign ? -1.0 : 1.0) * 9.0 * real'(iir_weight) / 63.0;
      end else begin
        data_bits[i] = history[0];
        edge_bits[i] = history[0];
      end
      // Edge between this bit and the next is decided once the next bit is known
      if (i > 0 && cal !== 1'b1) begin
        logic late;
        late = (phase_ui + 0.02 * (uniform() - 0.5)) > 0.0;
        edge_bits[i-1] = (history[1] != history[0]) ? (late ? history[0] : history[1]) : history[1];
        if (history[2] == history[1] && history[1] != history[0]) net += late ? 1 : -1;
      end
      // Error slicer on the even bit of slot 2, shorted like the others in calibration
      if (i == 4) begin
        real y;
        y = main_mv * (history[0] ? 1.0 : -1.0);
        for (int k = 1; k <= Cursors; k++) begin
          real d;
          d = history[k] ? 1.0 : -1.0;
          y = y + post_mv[k] * d - (iir_sign ? -1.0 : 1.0) * real'(iir_weight) * TapStepMv * iir_cursor(k, iir_tau) * d;
          if (k == 1) y = y - (dt_sign ? -1.0 : 1.0) * real'(dt_weight) * TapStepMv * d;
        end
        if (cal === 1'b1) y = 1.0 * (uniform() + uniform() + uniform() - 1.5) * 2.0;
        error_bit = y > err_trip_mv + 2.0 * (err_thr[6] ? -real'(err_thr[5:0]) : real'(err_thr[5:0]));
      end
    end
    phase_ui = phase_ui - real'(net) * (gear ? 1.0 / 64.0 : 1.0 / 256.0);
    for (int i = 0; i < 4; i++) begin
      dmx[i]      <= data_bits[2*i];
      dmx[4 + i]  <= data_bits[2*i + 1];
      dmx[8 + i]  <= edge_bits[2*i];
      dmx[12 + i] <= edge_bits[2*i + 1];
    end
    err <= error_bit;
  end

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("bringup: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic read(logic [5:0] address, output logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    #0.1;
    value = reg_rdata;
  endtask

  task automatic write(logic [5:0] address, logic [15:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  // Power on and wait for lock, bounded; return microseconds or -1
  task automatic power_on(output real lock_us);
    @(negedge clk_ref);
    rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n   = 1'b1;
    lock_us = -1.0;
    for (int i = 0; i < 100000 && lock_us < 0.0; i++) begin
      @(negedge clk_ref);
      if (lock) lock_us = real'(i) * 4.0e-3;
    end
  endtask

  task automatic healthy(real offset_ppm);
    ppm         = offset_ppm;
    host_quiet  = 1'b0;
    trip_mv[0]  = 13.0;
    trip_mv[1]  = -21.0;
    trip_mv[2]  = 30.0;
    trip_mv[3]  = -8.0;
    err_trip_mv = (offset_ppm > 0.0) ? 25.0 : -17.0;
  endtask

  function automatic int port_code(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  initial begin
    real         lock_us;
    logic [15:0] value;
    int          cycles;
    int          zero;
    bench_done = 1'b0;
    checks     = 0;
    failures   = 0;
    rng_state  = 32'h1357_9bdf;
    prbs_q     = 7'h3c;
    history    = '0;
    phase_ui   = 0.0;
    rec_toggle = 1'b0;
    dmx        = '0;
    err        = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    reg_we     = 1'b0;
    rst_n      = 1'b0;
    // 4 GHz sits 1.5% above band 14
    base_hz    = 4.0e9 / (1.036 ** 14.0) / 1.015;
    main_mv    = 100.0;
    post_mv[1] = 30.0;
    for (int k = 2; k <= Cursors; k++) post_mv[k] = 12.0 * $exp(-real'(k - 2) / 2.0);

    // Healthy bring-up at each data rate offset
    for (int p = 0; p < 2; p++) begin
      healthy(p ? -200.0 : 200.0);
      power_on(lock_us);
      check($sformatf("%.0f ppm reaches run", ppm), lock_us > 0.0, $sformatf("lock after %.1f us", lock_us));
      check($sformatf("%.0f ppm within the 200 us budget", ppm), lock_us > 0.0 && lock_us <= 200.0,
            $sformatf("%.1f us, behavioural lane", lock_us));
      read(6'h03, value);
      check($sformatf("%.0f ppm without a failure", ppm), value[3:0] == 4'd0, $sformatf("failure register %04h", value));
      read(6'h05, value);
      $display("bringup: band %0d fine %0d dt %0d iir %0d tau %0d thr %0h trims %0h %0h %0h %0h",
               value[4:0], value[15:8], dt_weight, iir_weight, iir_tau, err_thr, trim_even, trim_odd,
               trim_edge90, trim_edge270);
      read(6'h0e, value);
      zero = port_code(value[6:0]);
      check($sformatf("%.0f ppm error zero for %.0f mV", ppm, err_trip_mv),
            !value[8] && err_trip_mv + 2.0 * real'(zero) > -3.0 && err_trip_mv + 2.0 * real'(zero) < 3.0,
            $sformatf("ERRZERO %04h, zero %0d", value, zero));
      read(6'h08, value);
      check($sformatf("%.0f ppm threshold less zero on the +1 level", ppm),
            port_code(value[6:0]) - zero >= 47 && port_code(value[6:0]) - zero <= 53,
            $sformatf("ERRTHR %0d, zero %0d, expected 50 above it", port_code(value[6:0]), zero));
      write(6'h01, 16'h0004);
      repeat (5000) @(negedge clk_ref);
      read(6'h0c, value);
      check($sformatf("%.0f ppm lock held and PRBS7 clean for 20 us", ppm), lock && value == 16'd0,
            $sformatf("%0d errors", value));
    end

    // An override reaches the port without the zero
    write(6'h16, 16'h004a);
    write(6'h10, 16'h0020);
    repeat (40) @(negedge clk_ref);
    check("threshold override is applied raw", err_thr == 7'h4a && zero != 0,
          $sformatf("port %0d with zero %0d", port_code(err_thr), zero));
    write(6'h10, 16'h0000);

    // The host stops sending in run
    host_quiet = 1'b1;
    cycles     = -1;
    for (int i = 0; i < 5000 && cycles < 0; i++) begin
      @(negedge clk_ref);
      if (!lock) cycles = i;
    end
    read(6'h03, value);
    check("quiet host clears the lock flag", cycles >= 0 && value[3:0] == 4'd7,
          $sformatf("after %.1f us, failure register %04h", real'(cycles) * 4.0e-3, value));
    repeat (400) @(negedge clk_ref);
    read(6'h02, value);
    check("quiet host restarts acquisition", value[3:1] == 3'd1 && !lock, $sformatf("STATUS %04h", value));
    host_quiet = 1'b0;
    cycles     = -1;
    for (int i = 0; i < 100000 && cycles < 0; i++) begin
      @(negedge clk_ref);
      if (lock) cycles = i;
    end
    check("lane relocks when the host sends again", cycles >= 0, $sformatf("after %.1f us", real'(cycles) * 4.0e-3));

    // An offset beyond the trim range
    healthy(200.0);
    trip_mv[2]  = -80.0;
    err_trip_mv = -140.0;
    rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n  = 1'b1;
    cycles = -1;
    for (int i = 0; i < 30000 && cycles < 0; i++) begin
      @(negedge clk_ref);
      if (dut.u_seq.state_q == 3'd6) cycles = i;
    end
    read(6'h03, value);
    check("offset beyond the trim range is flagged", cycles >= 0 && value[3:0] == 4'd4 && !lock,
          $sformatf("failure register %04h after %.1f us", value, real'(cycles) * 4.0e-3));
    read(6'h0b, value);
    check("the flagged slicer is edge90 in every pass", value == 16'h0444, $sformatf("CALSAT %04h", value));
    read(6'h0e, value);
    check("error zero beyond the range flagged at +63", value == 16'h013f, $sformatf("ERRZERO %04h", value));

    $display("bringup: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
