// Sequencer testbench
module tb_seq #(
  parameter bit Standalone = 1'b1
);
  import rx_pkg::*;

  localparam int unsigned CmWaitCycles        = 100;
  localparam int unsigned BiasTimeoutCycles   = 400;
  localparam int unsigned CalTimeoutCycles    = 300;
  localparam int unsigned LockTimeoutCycles   = 200;
  localparam int unsigned AdaptTimeoutCycles  = 500;
  localparam int unsigned FailHoldCycles      = 16;
  localparam int unsigned MonitorWindowCycles = 64;
  localparam int unsigned MonitorMinVotes     = 16;
  localparam int unsigned FreqToleranceCounts = 4;
  localparam int unsigned MonitorMinHits      = 16;
  localparam int unsigned SignalFloorCodes    = 4;

  // State codes of seq
  localparam logic [2:0] Off = 3'd0, Bias = 3'd1, Cal = 3'd2, Lock = 3'd3, Adapt = 3'd4, Run = 3'd5,
                         Failed = 3'd6;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable, restart, monitor_enable, clear_fail;
  logic        freq_done, freq_fail, cal_echo, cal_done, cal_fail, cdr_echo, cdr_locked;
  logic        adapt_echo, adapt_done;
  logic [15:0] vote_count;
  logic [7:0]  fine;
  logic [15:0] rec_count, signal_hits;
  logic [7:0]  signal_pauses;
  logic signed [7:0] signal_level;
  logic        freq_req, cal_req, cdr_req, adapt_req;
  logic        en, chg, cal, iir_hold, lock;
  logic [2:0]  state;
  fail_e       fail_code;
  logic [2:0]  fail_state;
  logic [15:0] restarts;

  // Engine model: cycles to finish, -1 for never
  int  freq_cycles, cal_cycles, lock_cycles, adapt_cycles;
  bit  freq_bad, cal_bad;
  int  vote_rate;

  // Run checks: counts a window above the target, hits a window, and pausing
  int  count_error, hits_rate;
  bit  pausing;
  int  count_sum, hits_sum;
  int  freq_timer, cal_timer, lock_timer, adapt_timer;

  int checks;
  int failures;
  bit bench_done;

  always #2.0 clk = ~clk;

  seq #(
    .CmWaitCycles        (CmWaitCycles),
    .BiasTimeoutCycles   (BiasTimeoutCycles),
    .CalTimeoutCycles    (CalTimeoutCycles),
    .LockTimeoutCycles   (LockTimeoutCycles),
    .AdaptTimeoutCycles  (AdaptTimeoutCycles),
    .FailHoldCycles      (FailHoldCycles),
    .MonitorWindowCycles (MonitorWindowCycles),
    .MonitorMinVotes     (MonitorMinVotes),
    .FreqToleranceCounts (FreqToleranceCounts),
    .MonitorMinHits      (MonitorMinHits),
    .SignalFloorCodes    (SignalFloorCodes)
  ) dut (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .enable_i         (enable),
    .restart_i        (restart),
    .monitor_enable_i (monitor_enable),
    .clear_fail_i     (clear_fail),
    .freq_done_i      (freq_done),
    .freq_fail_i      (freq_fail),
    .cal_echo_i       (cal_echo),
    .cal_done_i       (cal_done),
    .cal_fail_i       (cal_fail),
    .cdr_echo_i       (cdr_echo),
    .cdr_locked_i     (cdr_locked),
    .adapt_echo_i     (adapt_echo),
    .adapt_done_i     (adapt_done),
    .vote_count_i     (vote_count),
    .fine_i           (fine),
    .rec_count_i      (rec_count),
    .signal_hits_i    (signal_hits),
    .signal_pauses_i  (signal_pauses),
    .signal_level_i   (signal_level),
    .freq_req_o       (freq_req),
    .cal_req_o        (cal_req),
    .cdr_req_o        (cdr_req),
    .adapt_req_o      (adapt_req),
    .en_o             (en),
    .chg_o            (chg),
    .cal_o            (cal),
    .iir_hold_o       (iir_hold),
    .lock_o           (lock),
    .state_o          (state),
    .fail_code_o      (fail_code),
    .fail_state_o     (fail_state),
    .restarts_o       (restarts)
  );

  // Answer each request after its delay, echoing it a few cycles late
  always @(posedge clk) begin
    freq_timer  = freq_req  ? freq_timer + 1  : 0;
    cal_timer   = cal_req   ? cal_timer + 1   : 0;
    lock_timer  = cdr_req   ? lock_timer + 1  : 0;
    adapt_timer = adapt_req ? adapt_timer + 1 : 0;
    freq_done  <= freq_req && freq_cycles >= 0 && freq_timer > freq_cycles;
    freq_fail  <= freq_bad;
    cal_echo   <= cal_req && cal_timer > 4;
    cal_done   <= cal_req && cal_cycles >= 0 && cal_timer > cal_cycles;
    cal_fail   <= cal_bad;
    cdr_echo   <= cdr_req && lock_timer > 4;
    cdr_locked <= cdr_req && lock_cycles >= 0 && lock_timer > lock_cycles;
    adapt_echo <= adapt_req && adapt_timer > 4;
    adapt_done <= adapt_req && adapt_cycles >= 0 && adapt_timer > adapt_cycles;
    vote_count <= vote_count + 16'(vote_rate);

    // Sums in 1/window steps, so that every whole window holds exactly its count
    count_sum   = count_sum + 2 * int'(MonitorWindowCycles) + count_error;
    hits_sum    = hits_sum + hits_rate;
    rec_count   <= 16'(count_sum / int'(MonitorWindowCycles));
    signal_hits <= 16'(hits_sum / int'(MonitorWindowCycles));
    if (pausing) signal_pauses <= signal_pauses + 8'd1;
  end

  task automatic check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("seq: %-52s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic healthy();
    freq_cycles  = 50;
    cal_cycles   = 100;
    lock_cycles  = 60;
    adapt_cycles = 200;
    freq_bad     = 1'b0;
    cal_bad      = 1'b0;
    vote_rate    = 3;
    fine         = 8'd128;
    count_error  = 0;
    hits_rate    = 40;
    signal_level = 8'sd30;
    pausing      = 1'b0;
  endtask

  task automatic restart_from_reset();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Wait for a state, bounded; return the cycles waited or -1
  task automatic wait_state(logic [2:0] wanted, int limit, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit && cycles < 0; i++) begin
      if (state == wanted) cycles = i;
      else @(negedge clk);
    end
  endtask

  // Lock must hold in run over several windows
  task automatic hold_case(string name);
    bit held;
    held = 1'b1;
    repeat (8 * MonitorWindowCycles) begin
      @(negedge clk);
      if (!lock || state != Run) held = 1'b0;
    end
    check(name, held, $sformatf("state %0d after 8 windows", state));
  endtask

  // A run check must clear lock within two windows with its code, restart, and relock once healthy
  task automatic trip_case(string name, fail_e code);
    int failed_after, back, again;
    wait_state(Failed, 3 * MonitorWindowCycles, failed_after);
    check({name, " clears lock with its code"}, failed_after >= 0 && !lock && fail_code == code
          && fail_state == Run, $sformatf("code %0d after %0d cycles", fail_code, failed_after));
    check({name, " within two windows"}, failed_after >= 0 && failed_after <= 2 * MonitorWindowCycles,
          $sformatf("%0d cycles for a %0d-cycle window", failed_after, MonitorWindowCycles));
    wait_state(Bias, FailHoldCycles + 4, back);
    check({name, " restarts acquisition"}, back >= 0 && freq_req, $sformatf("%0d cycles after the failure", back));
    healthy();
    wait_state(Run, 3000, again);
    if (again < 0) check({name, " relocks"}, 1'b0, "");
  endtask

  // A state that never finishes must fail with its code at its time-out, then restart
  task automatic timeout_case(string name, logic [2:0] stuck, fail_e code, int timeout);
    int entered, failed_after, back;
    int restarts_before;
    restart_from_reset();
    wait_state(stuck, 3000, entered);
    wait_state(Failed, 3000, failed_after);
    restarts_before = int'(restarts);
    check({name, " reports its code"}, failed_after >= 0 && fail_code == code && fail_state == stuck && !lock,
          $sformatf("code %0d from state %0d", fail_code, fail_state));
    check({name, " fires at its time-out"}, failed_after >= timeout - 2 && failed_after <= timeout + 2,
          $sformatf("%0d cycles for %0d", failed_after, timeout));
    wait_state(Bias, 3000, back);
    check({name, " restarts acquisition"}, back >= 0 && int'(restarts) == restarts_before + 1 && freq_req,
          $sformatf("back in bias after %0d cycles, restarts %0d", back, restarts));
  endtask

  initial begin
    int cycles;
    bit lock_held, chg_only_bias, cal_only_cal;
    bench_done     = 1'b0;
    checks         = 0;
    failures       = 0;
    enable         = 1'b1;
    restart        = 1'b0;
    monitor_enable = 1'b1;
    clear_fail     = 1'b0;
    vote_count     = '0;
    rec_count      = '0;
    signal_hits    = '0;
    signal_pauses  = '0;
    count_sum      = 0;
    hits_sum       = 0;
    freq_timer     = 0;
    cal_timer      = 0;
    lock_timer     = 0;
    adapt_timer    = 0;
    healthy();

    // Bring-up to run
    restart_from_reset();
    chg_only_bias = 1'b1;
    cal_only_cal  = 1'b1;
    cycles        = -1;
    for (int i = 0; i < 3000 && cycles < 0; i++) begin
      @(negedge clk);
      if (chg != (state == Bias)) chg_only_bias = 1'b0;
      if (cal != (state == Cal) || iir_hold != (state == Cal)) cal_only_cal = 1'b0;
      if (state == Run) cycles = i;
    end
    check("bring-up reaches run", cycles > 0 && en && lock, $sformatf("%0d cycles", cycles));
    check("fast charge only in bias", chg_only_bias, "");
    check("cal switches and IIR hold only in calibration", cal_only_cal, "");
    lock_held = 1'b1;
    for (int i = 0; i < 20 * MonitorWindowCycles; i++) begin
      @(negedge clk);
      if (!lock) lock_held = 1'b0;
    end
    check("lock holds in run with transitions", lock_held && state == Run, "");

    // Fine code at a rail for less than the window is tolerated
    fine = 8'd250;
    repeat (MonitorWindowCycles - 8) @(negedge clk);
    fine = 8'd128;
    repeat (4 * MonitorWindowCycles) @(negedge clk);
    check("short visit to a rail keeps lock", lock && state == Run, "");

    // The host stops sending in run
    vote_rate = 0;
    wait_state(Failed, 3 * MonitorWindowCycles, cycles);
    check("no transitions in run clears the lock flag", cycles >= 0 && !lock && fail_code == FailNoTransitions,
          $sformatf("after %0d cycles, code %0d", cycles, fail_code));
    check("no transitions in run clears it within two windows", cycles >= 0 && cycles <= 2 * MonitorWindowCycles,
          $sformatf("%0d cycles for a %0d-cycle window", cycles, MonitorWindowCycles));
    wait_state(Bias, 100, cycles);
    check("no transitions in run restarts acquisition", cycles >= 0 && freq_req, "");

    // The host sends again and the lane comes back
    vote_rate = 3;
    wait_state(Run, 3000, cycles);
    check("lane relocks once the host sends again", cycles >= 0 && lock, $sformatf("%0d cycles", cycles));

    // Decoders of the run checks
    check("Gray count decodes both ways", gray_to_binary(16'h8765 ^ 16'h43b2) == 16'h8765
          && gray_to_binary(16'h0001) == 16'h0001 && gray_to_binary(16'h8000) == 16'hffff, "");
    check("threshold codes take their sign", threshold_value(7'h45) == -7'sd5 && threshold_value(7'h05) == 7'sd5
          && threshold_value(7'h7f) == -7'sd63, "");

    // Recovered count just inside and just outside the tolerance, both signs
    count_error = int'(FreqToleranceCounts);
    hold_case($sformatf("count %0d above the target keeps lock", count_error));
    count_error = -int'(FreqToleranceCounts);
    hold_case($sformatf("count %0d below the target keeps lock", FreqToleranceCounts));
    count_error = int'(FreqToleranceCounts) + 1;
    trip_case($sformatf("count %0d above the target", count_error), FailFrequency);
    count_error = -int'(FreqToleranceCounts) - 1;
    trip_case($sformatf("count %0d below the target", -count_error), FailFrequency);

    // Error slicer hits at the minimum and one below
    hits_rate = int'(MonitorMinHits);
    hold_case($sformatf("%0d hits a window keep lock", hits_rate));
    hits_rate = int'(MonitorMinHits) - 1;
    trip_case($sformatf("%0d hits a window", hits_rate), FailNoSignal);

    // Adapted level at the floor and one below, and a level that went negative
    signal_level = 8'(SignalFloorCodes);
    hold_case($sformatf("level of %0d codes keeps lock", signal_level));
    signal_level = 8'(SignalFloorCodes - 1);
    trip_case($sformatf("level of %0d codes", signal_level), FailNoSignal);
    signal_level = -8'sd20;
    trip_case("level of -20 codes", FailNoSignal);

    // No hits and no level while the threshold is paused, then the pause ends
    pausing      = 1'b1;
    hits_rate    = 0;
    signal_level = 8'sd0;
    hold_case("paused threshold keeps lock with no hits");
    pausing = 1'b0;
    trip_case("pause ends with no hits", FailNoSignal);

    // Votes are judged first, then frequency, then the signal
    vote_rate   = 0;
    count_error = 20;
    hits_rate   = 0;
    trip_case("no votes beside a frequency error", FailNoTransitions);
    count_error = -20;
    hits_rate   = 0;
    trip_case("frequency error beside no hits", FailFrequency);

    // The monitor bit turns every run check off
    monitor_enable = 1'b0;
    count_error    = 20;
    hits_rate      = 0;
    hold_case("monitor off ignores frequency and signal");
    monitor_enable = 1'b1;
    trip_case("monitor on again", FailFrequency);

    // The fine code held at a rail in run
    fine = 8'd3;
    wait_state(Failed, 3 * MonitorWindowCycles, cycles);
    check("fine code held at a rail clears the lock flag", cycles >= 0 && !lock && fail_code == FailFineRail,
          $sformatf("after %0d cycles, code %0d", cycles, fail_code));
    wait_state(Bias, 100, cycles);
    check("fine code at a rail restarts acquisition", cycles >= 0 && freq_req, "");
    healthy();

    // Clear the failure code
    @(negedge clk);
    clear_fail = 1'b1;
    @(negedge clk);
    clear_fail = 1'b0;
    check("host clears the failure code", fail_code == FailNone, "");

    // Every time-out
    freq_cycles = -1;
    timeout_case("bias without frequency", Bias, FailBiasTimeout, BiasTimeoutCycles);
    healthy();
    freq_bad = 1'b1;
    begin
      int failed_after;
      restart_from_reset();
      wait_state(Failed, 3000, failed_after);
      check("frequency out of range reports its code", failed_after >= 0 && fail_code == FailFreqRange,
            $sformatf("code %0d after %0d cycles", fail_code, failed_after));
    end
    healthy();
    cal_cycles = -1;
    timeout_case("calibration stuck", Cal, FailCalTimeout, CalTimeoutCycles);
    healthy();
    cal_bad = 1'b1;
    begin
      int failed_after;
      restart_from_reset();
      wait_state(Failed, 3000, failed_after);
      check("saturated trim reports its code", failed_after >= 0 && fail_code == FailCalRange,
            $sformatf("code %0d after %0d cycles", fail_code, failed_after));
    end
    healthy();
    lock_cycles = -1;
    timeout_case("CDR never locks", Lock, FailLockTimeout, LockTimeoutCycles);
    healthy();
    adapt_cycles = -1;
    timeout_case("adaptation never ends", Adapt, FailAdaptTimeout, AdaptTimeoutCycles);
    healthy();

    // Disable holds the VCO
    @(negedge clk);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    check("disable stops the lane", state == Off && !en && !lock, "");

    $display("seq: checks = %0d, failed = %0d", checks, failures);
    bench_done = 1'b1;
    if (Standalone) $finish;
  end

endmodule
