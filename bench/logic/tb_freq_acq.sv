// Frequency acquisition testbench
module tb_freq_acq #(
  parameter bit Standalone = 1'b1
);
  import rx_pkg::*;

  localparam int unsigned StartCycles        = 64;
  localparam int unsigned BandWindowCycles   = 256;
  localparam int unsigned FineWindowCycles   = 384;
  localparam int unsigned RefineWindowCycles = 1024;
  localparam int unsigned SettleCycles       = 16;
  localparam int unsigned FineGuardCodes     = 8;
  localparam int unsigned MaxBandMoves       = 2;
  localparam int unsigned WorstCycles        = freq_acq_cycles(StartCycles, BandWindowCycles, FineWindowCycles,
                                                               RefineWindowCycles, SettleCycles, MaxBandMoves);
  localparam int unsigned TrackCycles        = RefineWindowCycles + SettleCycles + 2;
  localparam int unsigned RepeatCycles       = FineRefineWindows * (RefineWindowCycles + SettleCycles + 1) + 1;
  localparam int unsigned SearchCycles       = fine_search_cycles(FineWindowCycles, RefineWindowCycles,
                                                                  SettleCycles, 0);
  localparam int unsigned CodeDelayCycles    = 8;
  localparam int unsigned StepCycle          = 1 + StartCycles + 7 * (BandWindowCycles + SettleCycles + 1)
                                               + SettleCycles / 2;
  localparam int unsigned MaxDelayCycles     = 16;

  logic        clk_ref = 1'b0;
  logic        clk_rec = 1'b0;
  logic        rst_n;
  logic        req;
  logic [15:0] rec_count_q, rec_gray_q, ref_gray;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        done, fail;

  // VCO model: band table, fine range and reference offset
  real band_step;
  real band_gap;
  int  gap_band;
  real weak_range;
  int  weak_band;
  real base_hz;
  real ref_ppm;
  real ref_half_ns;
  real rec_half_ns;
  real step_ratio;
  int  start_band;
  bit  holding;

  int checks;
  int failures;
  bit bench_done;

  function automatic real band_hz(int b);
    real f;
    f = base_hz;
    for (int i = 0; i < b; i++) f = f * (1.0 + ((i == gap_band) ? band_gap : band_step));
    return f;
  endfunction

  function automatic real vco_hz(int b, int c);
    real range;
    range = (b == weak_band) ? weak_range : 0.06;
    return band_hz(b) * (1.0 + range * (real'(c) - 128.0) / 256.0);
  endfunction

  // Clocks, the recovered one from the model at VCO/8
  // Each edge is placed from the exact time of the one before, because a half period rounded
  // to the 1 ps precision would move the recovered clock by up to 0.1%.
  real ref_edge_ns = 0.0;
  real rec_edge_ns = 0.0;

  always begin
    ref_edge_ns = ref_edge_ns + ref_half_ns;
    #(ref_edge_ns - $realtime) clk_ref = ~clk_ref;
  end

  always begin
    rec_edge_ns = rec_edge_ns + rec_half_ns;
    #(rec_edge_ns - $realtime) clk_rec = ~clk_rec;
  end

  // Delay the codes as rx_ctrl's crossing and output flops do
  // The fine code crosses to the recovered clock by a toggle handshake, about 30 ns at worst.
  logic [4:0] band_line [MaxDelayCycles];
  logic [7:0] fine_line [MaxDelayCycles];
  int         code_delay;
  logic [4:0] vco_band;
  logic [7:0] vco_fine;

  always_ff @(posedge clk_ref) begin
    band_line[0] <= band;
    fine_line[0] <= fine;
    for (int i = 1; i < MaxDelayCycles; i++) begin
      band_line[i] <= band_line[i - 1];
      fine_line[i] <= fine_line[i - 1];
    end
  end

  assign vco_band = band_line[code_delay - 1];
  assign vco_fine = fine_line[code_delay - 1];

  always @(vco_band or vco_fine or holding or base_hz) begin
    rec_half_ns = 0.5e9 * 8.0 / vco_hz(holding ? start_band : int'(vco_band), holding ? 128 : int'(vco_fine));
  end

  // Count recovered cycles in Gray code
  always_ff @(posedge clk_rec or negedge rst_n) begin
    if (!rst_n) begin
      rec_count_q <= '0;
      rec_gray_q  <= '0;
    end else begin
      rec_count_q <= rec_count_q + 1'b1;
      rec_gray_q  <= rec_count_q ^ (rec_count_q >> 1);
    end
  end

  sync_2ff #(.Width(16)) u_sync (
    .clk_i  (clk_ref),
    .rst_ni (rst_n),
    .d_i    (rec_gray_q),
    .q_o    (ref_gray)
  );

  freq_acq #(
    .StartCycles        (StartCycles),
    .BandWindowCycles   (BandWindowCycles),
    .FineWindowCycles   (FineWindowCycles),
    .RefineWindowCycles (RefineWindowCycles),
    .SettleCycles       (SettleCycles),
    .FineGuardCodes     (FineGuardCodes),
    .MaxBandMoves       (MaxBandMoves)
  ) dut (
    .clk_i              (clk_ref),
    .rst_ni             (rst_n),
    .req_i              (req),
    .rec_count_gray_i   (ref_gray),
    .band_o             (band),
    .fine_o             (fine),
    .done_o             (done),
    .fail_o             (fail)
  );

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("freq_acq: %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // Run one acquisition and return the reference cycles it took
  task automatic acquire(output int cycles, output bit finished);
    @(negedge clk_ref);
    rst_n   = 1'b0;
    req     = 1'b0;
    holding = 1'b1;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (200) @(negedge clk_ref);
    holding = 1'b0;
    req     = 1'b1;
    cycles   = 0;
    finished = 1'b0;
    for (int i = 0; i < 2 * WorstCycles && !finished; i++) begin
      @(negedge clk_ref);
      cycles++;
      finished = done;
      // Step the ring in the settling time before the first fine window
      if (cycles == StepCycle) base_hz = base_hz * step_ratio;
    end
  endtask

  // Place 4 GHz times the reference offset at a point of the band table
  task automatic place(int target_band, real above_pct);
    base_hz = 1.0;
    base_hz = 4.0e9 * (1.0 + ref_ppm * 1e-6) / band_hz(target_band) / (1.0 + above_pct / 100.0);
  endtask

  task automatic normal_case(real step_pct, int start, real ppm, int target_band, real above_pct);
    int    cycles;
    bit    finished;
    real   target, error_ppm, best_error;
    int    nearest;
    string name;
    band_step   = step_pct / 100.0;
    band_gap    = band_step;
    gap_band    = -1;
    weak_band   = -1;
    weak_range  = 0.06;
    ref_ppm     = ppm;
    ref_half_ns = 2.0 / (1.0 + ppm * 1e-6);
    start_band  = start;
    place(target_band, above_pct);
    acquire(cycles, finished);
    target     = 4.0e9 * (1.0 + ppm * 1e-6);
    error_ppm  = (vco_hz(band, fine) / target - 1.0) * 1e6;
    nearest    = 0;
    best_error = 1.0;
    for (int b = 0; b < 32; b++) begin
      if ((vco_hz(b, 128) / target - 1.0) ** 2 < best_error) begin
        best_error = (vco_hz(b, 128) / target - 1.0) ** 2;
        nearest    = b;
      end
    end
    name = $sformatf("step %.1f%% start %0d %4.0f ppm band %0d", step_pct, start, ppm, target_band);
    check({name, " ends"}, finished && !fail && cycles <= WorstCycles, $sformatf("%0d ref cycles of %0d worst", cycles, WorstCycles));
    check({name, " nearer band"}, int'(band) == nearest, $sformatf("band %0d, nearest %0d", band, nearest));
    check({name, " within 700 ppm"}, error_ppm < 700.0 && error_ppm > -700.0,
          $sformatf("fine %0d, %.0f ppm", fine, error_ppm));
  endtask

  // Step the ring after the band search so that fine ends at a rail in each band before the last
  // The target sits between the guarded fine ends of the last band passed and the band reached.
  task automatic moved_case(int direction, int moves, int delay);
    int    cycles;
    bit    finished;
    real   target, shifted, error_ppm;
    int    reached;
    string name;
    band_step   = 0.036;
    band_gap    = band_step;
    gap_band    = -1;
    weak_band   = -1;
    weak_range  = 0.06;
    ref_ppm     = 0.0;
    ref_half_ns = 2.0;
    start_band  = 0;
    code_delay  = delay;
    place(16, 0.3);
    target  = 4.0e9;
    reached = 16 + direction * moves;
    if (direction > 0)
      shifted = $sqrt(vco_hz(reached - 1, 255 - FineGuardCodes) * vco_hz(reached, 255 - FineGuardCodes));
    else
      shifted = $sqrt(vco_hz(reached + 1, FineGuardCodes) * vco_hz(reached, FineGuardCodes));
    step_ratio = target / shifted;
    acquire(cycles, finished);
    error_ppm  = (vco_hz(band, fine) / target - 1.0) * 1e6;
    step_ratio = 1.0;
    code_delay = CodeDelayCycles;
    name = $sformatf("%0d band%s %s, code delay %0d", moves, moves > 1 ? "s" : "", direction > 0 ? "up" : "down", delay);
    check({name, " ends"}, finished && !fail && cycles <= WorstCycles,
          $sformatf("%0d ref cycles of %0d worst", cycles, WorstCycles));
    check({name, " reaches its band"}, int'(band) == reached, $sformatf("band %0d, fine %0d, expected band %0d", band, fine, reached));
    check({name, " within 700 ppm"}, error_ppm < 700.0 && error_ppm > -700.0,
          $sformatf("fine %0d, %.0f ppm", fine, error_ppm));
  endtask

  initial begin
    bench_done  = 1'b0;
    checks      = 0;
    failures    = 0;
    ref_half_ns = 2.0;
    rec_half_ns = 1.0;
    holding     = 1'b1;
    start_band  = 0;
    band_step   = 0.03;
    band_gap    = 0.03;
    gap_band    = -1;
    weak_band   = -1;
    weak_range  = 0.06;
    ref_ppm     = 0.0;
    base_hz     = 4.0e9 / band_hz(16);
    code_delay  = CodeDelayCycles;
    step_ratio  = 1.0;
    rst_n       = 1'b0;
    req         = 1'b0;
    $display("freq_acq: worst case %0d reference cycles", WorstCycles);

    // 4 GHz 0.3% past the midpoint between bands 15 and 16, and near each end
    for (int s = 0; s < 2; s++) begin
      for (int st = 0; st < 2; st++) begin
        for (int p = 0; p < 2; p++) begin
          real step_pct;
          real ppm;
          step_pct = s ? 3.6 : 3.0;
          ppm      = p ? -200.0 : 200.0;
          normal_case(step_pct, st ? 31 : 0, ppm, 15, step_pct / 2.0 + 0.3);
          normal_case(step_pct, st ? 31 : 0, ppm, st ? 1 : 30, 0.4);
        end
      end
    end

    // Band 16 with a fine range of 3%, 4 GHz 1.45% above it: fine ends at a rail and the band moves
    begin
      int  cycles;
      bit  finished;
      real error_ppm;
      band_step   = 0.036;
      band_gap    = 0.036;
      gap_band    = -1;
      weak_band   = 16;
      weak_range  = 0.03;
      ref_ppm     = 0.0;
      ref_half_ns = 2.0;
      start_band  = 0;
      place(16, 1.45);
      acquire(cycles, finished);
      error_ppm = (vco_hz(band, fine) / 4.0e9 - 1.0) * 1e6;
      check("weak fine range moves the band", finished && !fail && band == 5'd17,
            $sformatf("band %0d fine %0d, %.0f ppm, %0d cycles", band, fine, error_ppm, cycles));
      check("weak fine range within 700 ppm", error_ppm < 700.0 && error_ppm > -700.0,
            $sformatf("%.0f ppm", error_ppm));
    end

    // A 7% gap above band 16 with 4 GHz in its middle cannot be reached
    begin
      int cycles;
      bit finished;
      band_step   = 0.036;
      band_gap    = 0.07;
      gap_band    = 16;
      weak_band   = -1;
      ref_ppm     = 0.0;
      ref_half_ns = 2.0;
      start_band  = 31;
      place(16, 3.4);
      acquire(cycles, finished);
      check("unreachable frequency flags a failure", finished && fail && cycles <= WorstCycles,
            $sformatf("band %0d fine %0d, %0d cycles of %0d worst", band, fine, cycles, WorstCycles));
    end

    // One and two band moves each way, and a code path half as slow again as rx_ctrl's
    for (int moves = 1; moves <= 2; moves++) begin
      moved_case(1, moves, CodeDelayCycles);
      moved_case(-1, moves, CodeDelayCycles);
    end
    moved_case(1, 2, CodeDelayCycles + CodeDelayCycles / 2);

    // Keep the request: tracking sees a ring that steps 0.8% slow and searches again, then the
    // code holds when the request drops the cycle after done, as the sequencer drops it
    begin
      int    cycles;
      bit    finished;
      int    repeat_cycles;
      real   error_ppm;
      logic [7:0] first_fine, held_fine;
      logic [4:0] held_band;
      band_step   = 0.036;
      band_gap    = band_step;
      gap_band    = -1;
      weak_band   = -1;
      ref_ppm     = 0.0;
      ref_half_ns = 2.0;
      start_band  = 0;
      place(16, 0.3);
      acquire(cycles, finished);
      first_fine = fine;
      @(negedge clk_ref);
      base_hz = base_hz * (1.0 - 0.008);
      repeat_cycles = 0;
      finished = 1'b0;
      for (int i = 0; i < 2 * WorstCycles && !finished; i++) begin
        @(negedge clk_ref);
        repeat_cycles++;
        finished = done;
      end
      error_ppm = (vco_hz(band, fine) / 4.0e9 - 1.0) * 1e6;
      check("repeated search ends within a window and a search", finished && !fail
            && repeat_cycles <= TrackCycles + SearchCycles + 2,
            $sformatf("%0d ref cycles of %0d", repeat_cycles, TrackCycles + SearchCycles + 2));
      check("repeated search follows the ring within 700 ppm", band == 5'd16 && fine > first_fine
            && error_ppm < 700.0 && error_ppm > -700.0,
            $sformatf("fine %0d after %0d, %.0f ppm", fine, first_fine, error_ppm));
      held_fine = fine;
      held_band = band;
      @(negedge clk_ref);
      req = 1'b0;
      repeat (3 * CodeDelayCycles) @(negedge clk_ref);
      check("code held when the request drops after done", fine == held_fine && band == held_band && !done,
            $sformatf("band %0d fine %0d, held %0d and %0d", band, fine, held_band, held_fine));
    end

    // Keep the request on a still ring, then on one that steps 0.1% slow
    begin
      int    cycles;
      bit    finished;
      real   error_ppm, worst_ppm;
      int    late;
      logic [7:0] first_fine;
      band_step   = 0.036;
      band_gap    = band_step;
      gap_band    = -1;
      weak_band   = -1;
      ref_ppm     = -200.0;
      ref_half_ns = 2.0 / (1.0 - 200e-6);
      start_band  = 0;
      place(16, 0.3);
      acquire(cycles, finished);
      first_fine = fine;
      worst_ppm  = 0.0;
      late       = 0;
      for (int search = 0; search < 5; search++) begin
        // Step the ring after four repeated searches
        if (search == 4) base_hz = base_hz * (1.0 - 0.001);
        cycles   = 0;
        finished = 1'b0;
        for (int i = 0; i < 2 * RepeatCycles && !finished; i++) begin
          @(negedge clk_ref);
          cycles++;
          finished = done;
        end
        if (!finished || fail || cycles > RepeatCycles + 1) late++;
        error_ppm = (vco_hz(band, fine) / (4.0e9 * (1.0 - 200e-6)) - 1.0) * 1e6;
        if (search < 4 && (error_ppm > worst_ppm || -error_ppm > worst_ppm)) worst_ppm = error_ppm < 0 ? -error_ppm : error_ppm;
      end
      check("repeats hold a still ring within 700 ppm", late == 0 && worst_ppm < 700.0,
            $sformatf("worst %.0f ppm over 4 repeats, %0d repeats late", worst_ppm, late));
      check("one repeat follows a 0.1% step within 700 ppm", late == 0 && band == 5'd16 && fine > first_fine
            && error_ppm < 700.0 && error_ppm > -700.0,
            $sformatf("fine %0d after %0d, %.0f ppm", fine, first_fine, error_ppm));
      @(negedge clk_ref);
      req = 1'b0;
    end

    // The worst count, two moves included, must leave the bring-up its 200 us
    check("worst count within 50 us", WorstCycles * 4 <= 50000, $sformatf("%0d ref cycles, %.1f us", WorstCycles,
          real'(WorstCycles) * 4e-3));

    $display("freq_acq: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
