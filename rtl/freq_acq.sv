// Frequency acquisition
module freq_acq
  import rx_pkg::*;
#(
  parameter int unsigned StartCycles        = 64,
  parameter int unsigned BandWindowCycles   = 256,
  parameter int unsigned FineWindowCycles   = 384,
  parameter int unsigned RefineWindowCycles = 1024,
  parameter int unsigned SettleCycles       = 16,
  parameter int unsigned FineGuardCodes     = 8,
  parameter int unsigned MaxBandMoves       = 2,
  parameter int unsigned TrackLimitCounts   = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        req_i,
  input  logic [15:0] rec_count_gray_i,

  output logic [4:0]  band_o,
  output logic [7:0]  fine_o,
  output logic        done_o,
  output logic        fail_o
);

  typedef enum logic [2:0] {StIdle, StSettle, StCount, StDecide, StDone} state_e;
  typedef enum logic [2:0] {PhBand, PhNear, PhNeighbour, PhFine, PhRefine} phase_e;

  // Resolution of the fine search
  // A window of W cycles counts 2W recovered cycles, so one count is 1/(2W) of the frequency.
  // A trial judged fast runs above the target and one judged not fast less than one count above
  // it, so a search ends less than one count fast or one fine step slow of the ring's own code.
  // Bits 7 to 3 are searched in short windows (1302 ppm a count), which leaves the own code
  // between 1302 ppm below the prefix and 8 codes above it, 16 codes or fewer for fine steps of
  // 163 ppm or more. Those 16 codes are then searched in long windows (488 ppm a count), so the
  // code ends less than 488 ppm fast or one fine step slow, within 700 ppm for fine steps up to
  // 700 ppm.
  localparam int unsigned TimerBits     = $clog2(StartCycles + SettleCycles + BandWindowCycles
                                                 + FineWindowCycles + RefineWindowCycles + 1);
  localparam int unsigned CoarseLastBit = 8 - FineCoarseWindows;
  localparam int unsigned RefineSpan    = 1 << FineRefineWindows;
  localparam logic [15:0] BandTarget    = 16'(2 * BandWindowCycles);
  localparam logic [15:0] FineTarget    = 16'(2 * FineWindowCycles);
  localparam logic [15:0] RefineTarget  = 16'(2 * RefineWindowCycles);
  localparam logic [7:0]  FineLow       = 8'(FineGuardCodes);
  localparam logic [7:0]  FineHigh      = 8'(255 - FineGuardCodes);
  localparam logic [8:0]  PrefixRange   = 9'((1 << CoarseLastBit) - 1);
  localparam logic [7:0]  BaseHigh      = 8'(256 - FineGuardCodes - RefineSpan);

  state_e               state_q, state_d;
  phase_e               phase_q, phase_d;
  logic [TimerBits-1:0] timer_q, timer_d;
  logic [4:0]           band_q, band_d;
  logic [7:0]           fine_q, fine_d;
  logic [2:0]           bit_q, bit_d;
  logic [1:0]           moves_q, moves_d;
  logic [15:0]          begin_q, begin_d;
  logic [15:0]          near_error_q, near_error_d;
  logic                 fail_q, fail_d;
  logic                 held_q, held_d;
  logic                 repeat_q, repeat_d;
  logic [15:0]          count_now, count, target, error;
  logic                 fast;
  logic                 below, above;

  // Lowest code of the refinement, kept clear of the guarded codes
  function automatic logic [7:0] refine_base(logic [7:0] prefix);
    logic [7:0] base;
    base = (prefix < FineLow + 8'(RefineSpan / 2)) ? FineLow : prefix - 8'(RefineSpan / 2);
    return (base > BaseHigh) ? BaseHigh : base;
  endfunction

  // Decode the synchronised Gray count
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      count_now[i] = ^(rec_count_gray_i >> i);
    end
  end

  // Compare the window count with its target
  always_comb begin
    count  = count_now - begin_q;
    case (phase_q)
      PhFine:             target = FineTarget;
      PhRefine:           target = RefineTarget;
      default:            target = BandTarget;
    endcase
    fast   = count > target;
    error  = fast ? count - target : target - count;
  end

  always_comb begin
    state_d      = state_q;
    phase_d      = phase_q;
    timer_d      = timer_q;
    band_d       = band_q;
    fine_d       = fine_q;
    bit_d        = bit_q;
    moves_d      = moves_q;
    begin_d      = begin_q;
    near_error_d = near_error_q;
    fail_d       = fail_q;
    held_d       = held_q;
    repeat_d     = repeat_q;
    below        = 1'b0;
    above        = 1'b0;

    case (state_q)
      StIdle: begin
        if (req_i) begin
          state_d = StSettle;
          phase_d = PhBand;
          timer_d = TimerBits'(StartCycles + SettleCycles);
          band_d  = 5'd16;
          fine_d  = 8'd128;
          bit_d   = 3'd4;
          moves_d = 2'd0;
          fail_d  = 1'b0;
          held_d  = 1'b0;
        end
      end

      // Wait for the codes to take effect
      StSettle: begin
        if (timer_q == '0) begin
          state_d = StCount;
          begin_d = count_now;
          case (phase_q)
            PhFine:            timer_d = TimerBits'(FineWindowCycles - 2);
            PhRefine:          timer_d = TimerBits'(RefineWindowCycles - 2);
            default:           timer_d = TimerBits'(BandWindowCycles - 2);
          endcase
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      // Count for exactly one window, read out in StDecide
      StCount: begin
        if (timer_q == '0) begin
          state_d = StDecide;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      StDecide: begin
        state_d = StSettle;
        timer_d = TimerBits'(SettleCycles);
        case (phase_q)
          // Search the band at mid fine
          PhBand: begin
            if (fast) band_d[bit_q] = 1'b0;
            if (bit_q == '0) begin
              phase_d = PhNear;
            end else begin
              bit_d = bit_q - 1'b1;
              band_d[bit_q - 1'b1] = 1'b1;
            end
          end

          // Count the band found and the one above, keep the nearer
          PhNear: begin
            near_error_d = error;
            if (band_q == 5'd31) begin
              phase_d = PhFine;
              fine_d  = 8'd128;
              bit_d   = 3'd7;
            end else begin
              phase_d = PhNeighbour;
              band_d  = band_q + 1'b1;
            end
          end

          PhNeighbour: begin
            if (error >= near_error_q) band_d = band_q - 1'b1;
            phase_d = PhFine;
            fine_d  = 8'd128;
            bit_d   = 3'd7;
          end

          // Search the upper fine bits, then move the band if every code left is near a rail
          PhFine: begin
            if (fast) fine_d[bit_q] = 1'b0;
            below = {1'b0, fine_d} + PrefixRange < {1'b0, FineLow};
            above = fine_d > FineHigh;
            if (bit_q != 3'(CoarseLastBit)) begin
              bit_d = bit_q - 1'b1;
              fine_d[bit_q - 1'b1] = 1'b1;
            end else if (below || above) begin
              if (moves_q == 2'(MaxBandMoves) || (below && band_q == '0) || (above && band_q == 5'd31)) begin
                state_d = StDone;
                fail_d  = 1'b1;
              end else begin
                band_d  = below ? band_q - 1'b1 : band_q + 1'b1;
                moves_d = moves_q + 1'b1;
                fine_d  = 8'd128;
                bit_d   = 3'd7;
              end
            end else begin
              phase_d  = PhRefine;
              fine_d   = refine_base(fine_d) + 8'(RefineSpan / 2);
              bit_d    = 3'(FineRefineWindows - 1);
              repeat_d = 1'b0;
            end
          end

          // Search the codes around the prefix in long windows
          // A repeated search whose first window, at the code in use, is further off than the limit
          // starts again from the upper bits, because the ring has moved beyond the codes searched.
          PhRefine: begin
            if (repeat_q && bit_q == 3'(FineRefineWindows - 1) && error > 16'(TrackLimitCounts)) begin
              phase_d = PhFine;
              fine_d  = 8'd128;
              bit_d   = 3'd7;
            end else begin
              if (fast) fine_d = fine_q - (8'd1 << bit_q);
              if (bit_q != '0) begin
                bit_d  = bit_q - 1'b1;
                fine_d = fine_d + (8'd1 << (bit_q - 1'b1));
              end else begin
                state_d = StDone;
              end
            end
          end

          default: state_d = StIdle;
        endcase
      end

      // Search the codes around the one in use again while the sequencer waits, so that the code it
      // takes is fresh. Each code is held one more cycle after done first, because the sequencer
      // leaves on done.
      StDone: begin
        if (!fail_q) begin
          if (!held_q) begin
            held_d = 1'b1;
          end else if (req_i) begin
            state_d  = StSettle;
            timer_d  = TimerBits'(SettleCycles);
            phase_d  = PhRefine;
            fine_d   = refine_base(fine_q) + 8'(RefineSpan / 2);
            bit_d    = 3'(FineRefineWindows - 1);
            repeat_d = 1'b1;
            held_d   = 1'b0;
          end
        end
      end

      default: state_d = StIdle;
    endcase

    if (!req_i) state_d = StIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      phase_q      <= PhBand;
      timer_q      <= '0;
      band_q       <= 5'd16;
      fine_q       <= 8'd128;
      bit_q        <= '0;
      moves_q      <= '0;
      begin_q      <= '0;
      near_error_q <= '0;
      fail_q       <= 1'b0;
      held_q       <= 1'b0;
      repeat_q     <= 1'b0;
    end else begin
      state_q      <= state_d;
      phase_q      <= phase_d;
      timer_q      <= timer_d;
      band_q       <= band_d;
      fine_q       <= fine_d;
      bit_q        <= bit_d;
      moves_q      <= moves_d;
      begin_q      <= begin_d;
      near_error_q <= near_error_d;
      fail_q       <= fail_d;
      held_q       <= held_d;
      repeat_q     <= repeat_d;
    end
  end

  assign band_o = band_q;
  assign fine_o = fine_q;
  assign done_o = (state_q == StDone) && req_i && (fail_q || !held_q);
  assign fail_o = fail_q && done_o;

`ifndef SYNTHESIS
  initial begin
    begin : MovesRange
      assert (MaxBandMoves <= 3) else $fatal(1, "MaxBandMoves must fit two bits");
    end
    begin : GuardRange
      assert (FineGuardCodes < 64) else $fatal(1, "FineGuardCodes too large");
    end
    begin : GuardPrefix
      assert (FineGuardCodes % (1 << CoarseLastBit) == 0)
        else $fatal(1, "FineGuardCodes must be a multiple of the codes a coarse prefix leaves open");
    end
  end
`endif

endmodule
