// Bring-up sequencer
module seq
  import rx_pkg::*;
#(
  parameter int unsigned CmWaitCycles        = 10000,
  parameter int unsigned BiasTimeoutCycles   = 60000,
  parameter int unsigned CalTimeoutCycles    = 5000,
  parameter int unsigned LockTimeoutCycles   = 3000,
  parameter int unsigned AdaptTimeoutCycles  = 80000,
  parameter int unsigned FailHoldCycles      = 256,
  parameter int unsigned MonitorWindowCycles = 1024,
  parameter int unsigned MonitorMinVotes     = 16,
  parameter int unsigned FineGuardCodes      = 8,
  parameter int unsigned FreqToleranceCounts = 8,
  parameter int unsigned MonitorMinHits      = 64,
  parameter int unsigned SignalFloorCodes    = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Host control
  input  logic        enable_i,
  input  logic        restart_i,
  input  logic        monitor_enable_i,
  input  logic        clear_fail_i,

  // Engines
  input  logic        freq_done_i,
  input  logic        freq_fail_i,
  input  logic        cal_echo_i,
  input  logic        cal_done_i,
  input  logic        cal_fail_i,
  input  logic        cdr_echo_i,
  input  logic        cdr_locked_i,
  input  logic        adapt_echo_i,
  input  logic        adapt_done_i,
  input  logic [15:0] vote_count_i,
  input  logic [7:0]  fine_i,

  // Run checks: recovered-clock count, error slicer hits and level
  input  logic [15:0] rec_count_i,
  input  logic [15:0] signal_hits_i,
  input  logic [7:0]  signal_pauses_i,
  input  logic signed [7:0] signal_level_i,

  output logic        freq_req_o,
  output logic        cal_req_o,
  output logic        cdr_req_o,
  output logic        adapt_req_o,

  // Analog controls
  output logic        en_o,
  output logic        chg_o,
  output logic        cal_o,
  output logic        iir_hold_o,
  output logic        lock_o,

  // Status
  output logic [2:0]  state_o,
  output fail_e       fail_code_o,
  output logic [2:0]  fail_state_o,
  output logic [15:0] restarts_o
);

  typedef enum logic [2:0] {StOff, StBias, StCal, StLock, StAdapt, StRun, StFail} state_e;

  localparam int unsigned TimerBits = $clog2(BiasTimeoutCycles + CalTimeoutCycles + LockTimeoutCycles
                                             + AdaptTimeoutCycles + CmWaitCycles + 1);
  localparam int unsigned WindowBits = $clog2(MonitorWindowCycles + 1);
  localparam logic [7:0]  FineLow    = 8'(FineGuardCodes);
  localparam logic [7:0]  FineHigh   = 8'(255 - FineGuardCodes);

  // The recovered clock is VCO/8, two cycles a reference cycle, so a window of 1024 cycles
  // counts 2048. A CDR that tracks stays within 2 counts of that from sampling the Gray count at
  // both ends, plus 0.8 at the 400 ppm that the lane holds. One that slips cycles misses it by its
  // whole frequency error, 20 counts for 1%. The tolerance of 8 counts (0.39%) leaves a factor of
  // about 2.5 to either side.
  //
  // A live signal keeps about half the +1 decisions above the LMS threshold, some 1000 hits a
  // window, with the threshold less the zero at the +1 level. That level is above the 20 mV inner
  // edge of a 40 mV eye, 6 codes at 3.4 mV a code. When the signal stops the hits stop, and if the
  // LMS adapts in run its threshold falls into the noise, within about a code of zero, no sooner
  // than 2.9 us from 45 codes. A minimum of 64 hits and a floor of 4 codes catch either.
  localparam logic [15:0] CountTarget   = 16'(2 * MonitorWindowCycles);
  localparam logic signed [15:0] CountTolerance = 16'(FreqToleranceCounts);
  localparam logic signed [7:0]  LevelFloor     = 8'(SignalFloorCodes);

  state_e                state_q, state_d;
  logic [TimerBits-1:0]  timer_q, timer_d;
  logic [WindowBits-1:0] window_q, window_d;
  logic [WindowBits-1:0] rail_q, rail_d;
  logic [15:0]           votes_begin_q, votes_begin_d;
  logic [15:0]           count_begin_q, count_begin_d;
  logic [15:0]           hits_begin_q, hits_begin_d;
  logic [7:0]            pauses_seen_q;
  logic                  paused_q, paused_d;
  logic [15:0]           restarts_q, restarts_d;
  fail_e                 fail_code_q, fail_code_d;
  logic [2:0]            fail_state_q, fail_state_d;
  logic [15:0]           votes;
  logic signed [15:0]    count_error;
  logic [15:0]           hits;
  logic                  paused;
  logic                  freq_off, no_signal;
  logic                  at_rail;
  fail_e                 fail;
  logic                  failed;

  assign votes   = vote_count_i - votes_begin_q;
  assign at_rail = (fine_i < FineLow) || (fine_i > FineHigh);

  // Compare the window's count with the reference
  assign count_error = $signed(rec_count_i - count_begin_q - CountTarget);
  assign freq_off    = (count_error > CountTolerance) || (count_error < -CountTolerance);

  // Judge the signal only in a window whose threshold was the LMS's own throughout
  assign hits      = signal_hits_i - hits_begin_q;
  assign paused    = paused_q || (signal_pauses_i != pauses_seen_q);
  assign no_signal = !paused && ((hits < 16'(MonitorMinHits)) || (signal_level_i < LevelFloor));

  // Pick the failure of the state, if any
  always_comb begin
    fail   = FailNone;
    failed = 1'b0;
    case (state_q)
      StBias: begin
        if (freq_done_i && freq_fail_i) begin
          fail = FailFreqRange;
        end else if (timer_q >= TimerBits'(BiasTimeoutCycles)) begin
          fail = FailBiasTimeout;
        end
      end
      StCal: begin
        if (cal_echo_i && cal_done_i && cal_fail_i) begin
          fail = FailCalRange;
        end else if (timer_q >= TimerBits'(CalTimeoutCycles)) begin
          fail = FailCalTimeout;
        end
      end
      StLock: begin
        if (timer_q >= TimerBits'(LockTimeoutCycles)) fail = FailLockTimeout;
      end
      StAdapt: begin
        if (timer_q >= TimerBits'(AdaptTimeoutCycles)) fail = FailAdaptTimeout;
      end
      StRun: begin
        if (monitor_enable_i && window_q == '0 && votes < 16'(MonitorMinVotes)) begin
          fail = FailNoTransitions;
        end else if (monitor_enable_i && window_q == '0 && freq_off) begin
          fail = FailFrequency;
        end else if (monitor_enable_i && window_q == '0 && no_signal) begin
          fail = FailNoSignal;
        end else if (monitor_enable_i && rail_q == WindowBits'(MonitorWindowCycles)) begin
          fail = FailFineRail;
        end
      end
      default: ;
    endcase
    failed = (fail != FailNone);
  end

  always_comb begin
    state_d       = state_q;
    timer_d       = (timer_q == '1) ? timer_q : timer_q + 1'b1;
    window_d      = window_q;
    rail_d        = rail_q;
    votes_begin_d = votes_begin_q;
    count_begin_d = count_begin_q;
    hits_begin_d  = hits_begin_q;
    paused_d      = paused_q;
    restarts_d    = restarts_q;
    fail_code_d   = fail_code_q;
    fail_state_d  = fail_state_q;

    case (state_q)
      StOff: begin
        if (enable_i) state_d = StBias;
      end

      // Common-mode wait with frequency acquisition alongside
      StBias: begin
        if (freq_done_i && !freq_fail_i && timer_q >= TimerBits'(CmWaitCycles)) state_d = StCal;
      end

      StCal: begin
        if (cal_echo_i && cal_done_i && !cal_fail_i) state_d = StLock;
      end

      StLock: begin
        if (cdr_echo_i && cdr_locked_i) state_d = StAdapt;
      end

      StAdapt: begin
        if (adapt_echo_i && adapt_done_i) state_d = StRun;
      end

      // Monitor lock in run
      StRun: begin
        window_d = (window_q == '0) ? WindowBits'(MonitorWindowCycles - 1) : window_q - 1'b1;
        paused_d = paused;
        if (window_q == '0) begin
          votes_begin_d = vote_count_i;
          count_begin_d = rec_count_i;
          hits_begin_d  = signal_hits_i;
          paused_d      = 1'b0;
        end
        rail_d = !at_rail ? '0 : (rail_q == WindowBits'(MonitorWindowCycles)) ? rail_q : rail_q + 1'b1;
      end

      // Hold, then restart acquisition
      StFail: begin
        if (timer_q >= TimerBits'(FailHoldCycles)) begin
          state_d    = StBias;
          restarts_d = (restarts_q == '1) ? restarts_q : restarts_q + 1'b1;
        end
      end

      default: state_d = StOff;
    endcase

    if (clear_fail_i) fail_code_d = FailNone;

    if (failed) begin
      state_d      = StFail;
      fail_code_d  = fail;
      fail_state_d = state_q;
    end

    if (restart_i && state_q != StOff) state_d = StBias;
    if (!enable_i) state_d = StOff;

    // Restart every timer and the monitor on a state change
    if (state_d != state_q) begin
      timer_d       = '0;
      window_d      = WindowBits'(MonitorWindowCycles - 1);
      rail_d        = '0;
      votes_begin_d = vote_count_i;
      count_begin_d = rec_count_i;
      hits_begin_d  = signal_hits_i;
      paused_d      = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StOff;
      timer_q       <= '0;
      window_q      <= '0;
      rail_q        <= '0;
      votes_begin_q <= '0;
      count_begin_q <= '0;
      hits_begin_q  <= '0;
      pauses_seen_q <= '0;
      paused_q      <= 1'b0;
      restarts_q    <= '0;
      fail_code_q   <= FailNone;
      fail_state_q  <= '0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      window_q      <= window_d;
      rail_q        <= rail_d;
      votes_begin_q <= votes_begin_d;
      count_begin_q <= count_begin_d;
      hits_begin_q  <= hits_begin_d;
      pauses_seen_q <= signal_pauses_i;
      paused_q      <= paused_d;
      restarts_q    <= restarts_d;
      fail_code_q   <= fail_code_d;
      fail_state_q  <= fail_state_d;
    end
  end

  // Drive the engines and the analog controls
  assign freq_req_o  = (state_q == StBias);
  assign cal_req_o   = (state_q == StCal);
  assign cdr_req_o   = (state_q == StLock) || (state_q == StAdapt) || (state_q == StRun);
  assign adapt_req_o = (state_q == StAdapt) || (state_q == StRun);
  assign en_o        = (state_q != StOff);
  assign chg_o       = (state_q == StBias);
  assign cal_o       = (state_q == StCal);
  assign iir_hold_o  = (state_q == StCal);
  assign lock_o      = (state_q == StRun);

  assign state_o      = state_q;
  assign fail_code_o  = fail_code_q;
  assign fail_state_o = fail_state_q;
  assign restarts_o   = restarts_q;

`ifndef SYNTHESIS
  initial begin
    begin : CountRange
      assert (2 * MonitorWindowCycles + FreqToleranceCounts < 32768) else $fatal(1, "window count must fit 15 bits");
    end
    begin : LevelRange
      assert (SignalFloorCodes < 64) else $fatal(1, "SignalFloorCodes above the threshold range");
    end
  end
`endif

endmodule
