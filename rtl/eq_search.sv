// Share and tau search
module eq_search #(
  parameter int unsigned FirstSettleWords = 8192,
  parameter int unsigned PointSettleWords = 1024,
  parameter int unsigned DwellSettleWords = 8,
  parameter int unsigned DwellWords       = 64
) (
  input  logic              clk_i,
  input  logic              rst_ni,

  input  logic              req_i,
  input  logic              run_adapt_i,
  input  logic [1:0]        err_i,
  input  logic [1:0]        err_data_i,

  output logic [3:0]        share_o,
  output logic [3:0]        tau_o,
  output logic              adapt_o,
  output logic              thr_force_o,
  output logic signed [6:0] thr_force_code_o,
  output logic              done_o,
  output logic signed [6:0] best_margin_o,
  output logic [3:0]        best_share_o,
  output logic [3:0]        best_tau_o
);

  typedef enum logic [2:0] {StIdle, StNext, StSettle, StDwellSettle, StDwell, StFinal, StDone} state_e;

  localparam int unsigned TimerBits = $clog2(FirstSettleWords + PointSettleWords + DwellSettleWords
                                             + DwellWords + 1);
  localparam int unsigned Coarse    = 12;
  localparam int unsigned Around    = 8;

  state_e               state_q, state_d;
  logic [TimerBits-1:0] timer_q, timer_d;
  logic [4:0]           point_q, point_d;
  logic [2:0]           bit_q, bit_d;
  logic [6:0]           search_q, search_d;
  logic                 hit_q, hit_d;
  logic [3:0]           share_q, share_d, tau_q, tau_d;
  logic [3:0]           best_share_q, best_share_d, best_tau_q, best_tau_d;
  logic [6:0]           best_q, best_d;
  logic                 have_best_q, have_best_d;
  logic [3:0]           centre_share_q, centre_share_d, centre_tau_q, centre_tau_d;
  logic signed [5:0]    cand_share, cand_tau;
  logic                 cand_valid;
  logic [3:0]           offset;

  // Map the point index onto the grid
  always_comb begin
    cand_share = '0;
    cand_tau   = '0;
    offset     = '0;
    if (point_q < 5'(Coarse)) begin
      cand_share = 6'sd1 + 6'sd3 * $signed({3'd0, point_q[4:2]});
      cand_tau   = 6'sd1 + 6'sd4 * $signed({4'd0, point_q[1:0]});
    end else if (point_q < 5'(Coarse + Around)) begin
      offset     = 4'(point_q - 5'(Coarse));
      // Skip the centre, already measured
      if (offset >= 4'd4) offset = offset + 1'b1;
      cand_share = $signed({2'd0, centre_share_q}) + 6'sd1 * ($signed({2'd0, offset}) / 6'sd3 - 6'sd1);
      cand_tau   = $signed({2'd0, centre_tau_q}) + 6'sd2 * ($signed({2'd0, offset}) % 6'sd3 - 6'sd1);
    end else begin
      cand_share = $signed({2'd0, centre_share_q});
      cand_tau   = $signed({2'd0, centre_tau_q}) + ((point_q == 5'(Coarse + Around)) ? -6'sd1 : 6'sd1);
    end
    cand_valid = cand_share >= 0 && cand_share <= 6'sd8 && cand_tau >= 0 && cand_tau <= 6'sd15;
  end

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q;
    point_d        = point_q;
    bit_d          = bit_q;
    search_d       = search_q;
    hit_d          = hit_q;
    share_d        = share_q;
    tau_d          = tau_q;
    best_share_d   = best_share_q;
    best_tau_d     = best_tau_q;
    best_d         = best_q;
    have_best_d    = have_best_q;
    centre_share_d = centre_share_q;
    centre_tau_d   = centre_tau_q;

    case (state_q)
      StIdle: begin
        if (req_i) begin
          state_d     = StNext;
          point_d     = '0;
          have_best_d = 1'b0;
          best_d      = '0;
        end
      end

      // Set the next valid point, or finish at the best one
      StNext: begin
        if (point_q == 5'(rx_pkg::SearchPoints)) begin
          state_d = StFinal;
          timer_d = TimerBits'(PointSettleWords - 1);
          share_d = best_share_q;
          tau_d   = best_tau_q;
        end else if (cand_valid) begin
          state_d = StSettle;
          timer_d = (point_q == '0) ? TimerBits'(FirstSettleWords - 1) : TimerBits'(PointSettleWords - 1);
          share_d = 4'(cand_share);
          tau_d   = 4'(cand_tau);
        end else begin
          point_d = point_q + 1'b1;
        end
      end

      // Adapt at the point
      StSettle: begin
        if (timer_q == '0) begin
          state_d  = StDwellSettle;
          timer_d  = TimerBits'(DwellSettleWords - 1);
          bit_d    = 3'd6;
          search_d = 7'd64;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      // Bisect the threshold for the inner edge of the +1 level
      StDwellSettle: begin
        hit_d = 1'b0;
        if (timer_q == '0) begin
          state_d = StDwell;
          timer_d = TimerBits'(DwellWords - 1);
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      StDwell: begin
        for (int j = 0; j < 2; j++) begin
          if (err_data_i[j] && !err_i[j]) hit_d = 1'b1;
        end
        if (timer_q == '0) begin
          if (hit_d) search_d[bit_q] = 1'b0;
          if (bit_q != '0) begin
            state_d = StDwellSettle;
            timer_d = TimerBits'(DwellSettleWords - 1);
            bit_d   = bit_q - 1'b1;
            search_d[bit_q - 1'b1] = 1'b1;
          end else begin
            // Keep the best point, and centre each refinement on it
            if (!have_best_q || search_d > best_q) begin
              best_d       = search_d;
              best_share_d = share_q;
              best_tau_d   = tau_q;
              have_best_d  = 1'b1;
            end
            state_d = StNext;
            point_d = point_q + 1'b1;
            if (point_d == 5'(Coarse) || point_d == 5'(Coarse + Around)) begin
              centre_share_d = best_share_d;
              centre_tau_d   = best_tau_d;
            end
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      StFinal: begin
        if (timer_q == '0) begin
          state_d = StDone;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      StDone: ;

      default: state_d = StIdle;
    endcase

    if (!req_i) state_d = StIdle;
  end

  // Threshold code of the trial, -64 read as -63
  always_comb begin
    thr_force_code_o = (search_q == '0) ? -7'sd63 : $signed(search_q - 7'd64);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      timer_q        <= '0;
      point_q        <= '0;
      bit_q          <= '0;
      search_q       <= '0;
      hit_q          <= 1'b0;
      share_q        <= '0;
      tau_q          <= 4'd8;
      best_share_q   <= '0;
      best_tau_q     <= 4'd8;
      best_q         <= '0;
      have_best_q    <= 1'b0;
      centre_share_q <= '0;
      centre_tau_q   <= '0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      point_q        <= point_d;
      bit_q          <= bit_d;
      search_q       <= search_d;
      hit_q          <= hit_d;
      share_q        <= share_d;
      tau_q          <= tau_d;
      best_share_q   <= best_share_d;
      best_tau_q     <= best_tau_d;
      best_q         <= best_d;
      have_best_q    <= have_best_d;
      centre_share_q <= centre_share_d;
      centre_tau_q   <= centre_tau_d;
    end
  end

  assign share_o       = share_q;
  assign tau_o         = tau_q;
  assign adapt_o       = (state_q == StSettle) || (state_q == StFinal) || (state_q == StDone && run_adapt_i);
  assign thr_force_o   = (state_q == StDwellSettle) || (state_q == StDwell);
  assign done_o        = (state_q == StDone) && req_i;
  assign best_margin_o = (best_q == '0) ? -7'sd63 : $signed(best_q - 7'd64);
  assign best_share_o  = best_share_q;
  assign best_tau_o    = best_tau_q;

endmodule
