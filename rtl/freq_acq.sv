// Frequency acquisition
module freq_acq #(
  parameter int unsigned StartCycles      = 64,
  parameter int unsigned BandWindowCycles = 256,
  parameter int unsigned FineWindowCycles = 384,
  parameter int unsigned SettleCycles     = 16,
  parameter int unsigned FineGuardCodes   = 8,
  parameter int unsigned MaxBandMoves     = 2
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
  typedef enum logic [1:0] {PhBand, PhNear, PhNeighbour, PhFine} phase_e;

  localparam int unsigned TimerBits = $clog2(StartCycles + FineWindowCycles + BandWindowCycles + 1);
  localparam logic [15:0] BandTarget = 16'(2 * BandWindowCycles);
  localparam logic [15:0] FineTarget = 16'(2 * FineWindowCycles);
  localparam logic [7:0]  FineLow    = 8'(FineGuardCodes);
  localparam logic [7:0]  FineHigh   = 8'(255 - FineGuardCodes);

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
  logic [15:0]          count_now, count, target, error;
  logic                 fast;

  // Decode the synchronised Gray count
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      count_now[i] = ^(rec_count_gray_i >> i);
    end
  end

  // Compare the window count with its target
  always_comb begin
    count  = count_now - begin_q;
    target = (phase_q == PhFine) ? FineTarget : BandTarget;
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
          timer_d = (phase_q == PhFine) ? TimerBits'(FineWindowCycles - 2)
                                        : TimerBits'(BandWindowCycles - 2);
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

          // Search fine, then move the band if fine ends near a rail
          default: begin
            if (fast) fine_d[bit_q] = 1'b0;
            if (bit_q != '0) begin
              bit_d = bit_q - 1'b1;
              fine_d[bit_q - 1'b1] = 1'b1;
            end else if (fine_d < FineLow || fine_d > FineHigh) begin
              if (moves_q == 2'(MaxBandMoves) || (fine_d < FineLow && band_q == '0)
                  || (fine_d > FineHigh && band_q == 5'd31)) begin
                state_d = StDone;
                fail_d  = 1'b1;
              end else begin
                band_d  = (fine_d < FineLow) ? band_q - 1'b1 : band_q + 1'b1;
                moves_d = moves_q + 1'b1;
                fine_d  = 8'd128;
                bit_d   = 3'd7;
              end
            end else begin
              state_d = StDone;
            end
          end
        endcase
      end

      // Search fine again while the sequencer waits, so that the code it takes is fresh.
      // The result is held one more cycle first, because the sequencer leaves on done.
      StDone: begin
        if (!fail_q) begin
          if (!held_q) begin
            held_d = 1'b1;
          end else if (req_i) begin
            state_d = StSettle;
            timer_d = TimerBits'(SettleCycles);
            fine_d  = 8'd128;
            bit_d   = 3'd7;
            held_d  = 1'b0;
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
  end
`endif

endmodule
