// Eye-margin monitor
module eye_mon #(
  parameter int unsigned EdgeSettleWords = 64,
  parameter int unsigned StepSettleWords = 8,
  parameter int unsigned StepDwellWords  = 128
) (
  input  logic              clk_i,
  input  logic              rst_ni,

  input  logic              start_i,
  input  logic              run_i,
  input  logic              override_i,
  input  logic signed [6:0] zero_i,
  input  logic [1:0]        err_i,
  input  logic [1:0]        err_data_i,

  output logic              hold_o,
  output logic              force_o,
  output logic signed [7:0] force_code_o,

  output logic              busy_o,
  output logic              done_o,
  output logic              refused_o,
  output logic              refused_unlocked_o,
  output logic              refused_override_o,
  output logic              aborted_o,
  output logic signed [7:0] upper_o,
  output logic              upper_found_o,
  output logic signed [7:0] lower_o,
  output logic              lower_found_o
);

  typedef enum logic [1:0] {StIdle, StSettle, StDwell, StRestore} state_e;

  localparam int unsigned TimerBits = $clog2(EdgeSettleWords + StepSettleWords + StepDwellWords + 1);
  localparam logic signed [6:0] CodeLow  = -7'sd63;
  localparam logic signed [6:0] CodeHigh = 7'sd63;

  state_e               state_q, state_d;
  logic [TimerBits-1:0] timer_q, timer_d;
  logic signed [6:0]    code_q, code_d;
  logic signed [6:0]    zero_q, zero_d;
  logic                 upper_hit_q, upper_hit_d, lower_hit_q, lower_hit_d;
  logic signed [7:0]    upper_q, upper_d, lower_q, lower_d;
  logic                 upper_found_q, upper_found_d, lower_found_q, lower_found_d;
  logic                 done_q, done_d, aborted_q, aborted_d;
  logic                 refused_q, refused_d, unlocked_q, unlocked_d, override_q, override_d;

  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q;
    code_d        = code_q;
    zero_d        = zero_q;
    upper_hit_d   = upper_hit_q;
    lower_hit_d   = lower_hit_q;
    upper_d       = upper_q;
    lower_d       = lower_q;
    upper_found_d = upper_found_q;
    lower_found_d = lower_found_q;
    done_d        = done_q;
    aborted_d     = aborted_q;
    refused_d     = refused_q;
    unlocked_d    = unlocked_q;
    override_d    = override_q;

    case (state_q)
      // Accept a command only in run with the threshold under the logic's control
      StIdle: begin
        if (start_i) begin
          done_d     = 1'b0;
          aborted_d  = 1'b0;
          unlocked_d = !run_i;
          override_d = override_i;
          refused_d  = !run_i || override_i;
          if (run_i && !override_i) begin
            state_d       = StSettle;
            timer_d       = TimerBits'(EdgeSettleWords - 1);
            code_d        = CodeLow;
            zero_d        = zero_i;
            upper_d       = 8'(CodeHigh) - 8'(zero_i);
            lower_d       = 8'(CodeLow) - 8'(zero_i);
            upper_found_d = 1'b0;
            lower_found_d = 1'b0;
          end
        end
      end

      StSettle: begin
        upper_hit_d = 1'b0;
        lower_hit_d = 1'b0;
        if (timer_q == '0) begin
          state_d = StDwell;
          timer_d = TimerBits'(StepDwellWords - 1);
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      // Look for a +1 sample below the threshold and a -1 sample above it
      StDwell: begin
        for (int j = 0; j < 2; j++) begin
          if (err_data_i[j] && !err_i[j]) upper_hit_d = 1'b1;
          if (!err_data_i[j] && err_i[j]) lower_hit_d = 1'b1;
        end
        if (timer_q == '0) begin
          // The upper edge is the code below the first +1 hit, the lower edge the code above the last -1 hit
          if (upper_hit_d && !upper_found_q) begin
            upper_d       = 8'(code_q) - 8'sd1 - 8'(zero_q);
            upper_found_d = (code_q != CodeLow);
          end
          if (lower_hit_d) begin
            lower_d       = 8'(code_q) + 8'sd1 - 8'(zero_q);
            lower_found_d = (code_q != CodeHigh);
          end
          if (code_q == CodeHigh) begin
            state_d = StRestore;
            timer_d = TimerBits'(EdgeSettleWords - 1);
          end else begin
            state_d = StSettle;
            timer_d = TimerBits'(StepSettleWords - 1);
            code_d  = code_q + 7'sd1;
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      // Hand the threshold back, and keep the LMS held until the slicer has settled on it
      StRestore: begin
        if (timer_q == '0) begin
          state_d = StIdle;
          done_d  = 1'b1;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      default: state_d = StIdle;
    endcase

    // Abort when the lane leaves run or the host takes the threshold
    if (state_q != StIdle && (!run_i || override_i)) begin
      state_d   = StIdle;
      aborted_d = 1'b1;
      done_d    = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      timer_q       <= '0;
      code_q        <= '0;
      zero_q        <= '0;
      upper_hit_q   <= 1'b0;
      lower_hit_q   <= 1'b0;
      upper_q       <= '0;
      lower_q       <= '0;
      upper_found_q <= 1'b0;
      lower_found_q <= 1'b0;
      done_q        <= 1'b0;
      aborted_q     <= 1'b0;
      refused_q     <= 1'b0;
      unlocked_q    <= 1'b0;
      override_q    <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      code_q        <= code_d;
      zero_q        <= zero_d;
      upper_hit_q   <= upper_hit_d;
      lower_hit_q   <= lower_hit_d;
      upper_q       <= upper_d;
      lower_q       <= lower_d;
      upper_found_q <= upper_found_d;
      lower_found_q <= lower_found_d;
      done_q        <= done_d;
      aborted_q     <= aborted_d;
      refused_q     <= refused_d;
      unlocked_q    <= unlocked_d;
      override_q    <= override_d;
    end
  end

  // Trial codes are taken from the zero, so the sum at the port is the swept code itself
  assign hold_o       = (state_q != StIdle);
  assign force_o      = (state_q == StSettle) || (state_q == StDwell);
  assign force_code_o = 8'(code_q) - 8'(zero_q);

  assign busy_o             = (state_q != StIdle);
  assign done_o             = done_q;
  assign refused_o          = refused_q;
  assign refused_unlocked_o = unlocked_q;
  assign refused_override_o = override_q;
  assign aborted_o          = aborted_q;
  assign upper_o            = upper_q;
  assign upper_found_o      = upper_found_q;
  assign lower_o            = lower_q;
  assign lower_found_o      = lower_found_q;

`ifndef SYNTHESIS
  initial begin
    begin : CountRange
      assert (EdgeSettleWords >= 1 && StepSettleWords >= 1 && StepDwellWords >= 1)
        else $fatal(1, "every count of the monitor must be at least 1");
    end
  end
`endif

endmodule
