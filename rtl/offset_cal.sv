// Slicer offset calibration
module offset_cal
  import rx_pkg::*;
#(
  parameter int unsigned SettleWords    = 64,
  parameter int unsigned DwellWords     = 64,
  parameter int unsigned ThrSettleWords = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,

  input  logic             req_i,
  input  logic [15:0]      data_i,
  input  logic [15:0]      edge_i,
  input  logic [1:0]       err_i,
  input  logic [5:0]       iir_weight_i,
  input  logic             iir_sign_i,

  output logic             active_o,
  output logic [5:0]       iir_weight_o,
  output logic             iir_sign_o,
  output logic [3:0][5:0]  trim_o,
  output logic             done_o,
  output logic             fail_o,
  output logic [11:0]      saturated_o,
  output logic             thr_active_o,
  output logic [6:0]       thr_trial_o,
  output logic signed [6:0] thr_zero_o,
  output logic             thr_saturated_o
);

  typedef enum logic [1:0] {StIdle, StSettle, StDwell, StDone} state_e;

  localparam int unsigned TimerBits    = $clog2(SettleWords + ThrSettleWords + DwellWords + 1);
  localparam int unsigned OnesBits     = $clog2(8 * DwellWords + 1);
  localparam int unsigned ErrOnesBits  = $clog2(2 * DwellWords + 1);
  localparam logic [OnesBits-1:0]    Half    = OnesBits'(4 * DwellWords);
  localparam logic [ErrOnesBits-1:0] ErrHalf = ErrOnesBits'(DwellWords);
  localparam logic [1:0]             ErrPass = 2'd3;

  state_e                       state_q, state_d;
  logic [TimerBits-1:0]         timer_q, timer_d;
  logic [1:0]                   pass_q, pass_d;
  logic [2:0]                   bit_q, bit_d;
  logic [5:0]                   search_q [4];
  logic [5:0]                   search_d [4];
  logic [OnesBits-1:0]          ones_q [4];
  logic [OnesBits-1:0]          ones_d [4];
  logic [5:0]                   points_q [3][4];
  logic [5:0]                   points_d [3][4];
  logic [11:0]                  saturated_q, saturated_d;
  logic [5:0]                   trim_q [4];
  logic [5:0]                   trim_d [4];
  logic [7:0]                   samples [4];
  logic [3:0]                   word_ones [4];
  logic [6:0]                   thr_search_q, thr_search_d;
  logic [ErrOnesBits-1:0]       err_ones_q, err_ones_d;
  logic signed [6:0]            zero_q, zero_d;
  logic                         zero_saturated_q, zero_saturated_d;

  // Split the word by slicer
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      samples[0][i] = data_i[2*i];
      samples[1][i] = data_i[2*i + 1];
      samples[2][i] = edge_i[2*i];
      samples[3][i] = edge_i[2*i + 1];
    end
    for (int s = 0; s < 4; s++) begin
      word_ones[s] = '0;
      for (int i = 0; i < 8; i++) word_ones[s] = word_ones[s] + 4'(samples[s][i]);
    end
  end

  // Signed trim from the search code
  function automatic logic signed [5:0] search_trim(logic [5:0] code);
    return (code == '0) ? -6'sd31 : $signed(code - 6'd32);
  endfunction

  // Signed threshold from the search code, -64 read as -63
  function automatic logic signed [6:0] search_threshold(logic [6:0] code);
    return (code == '0) ? -7'sd63 : $signed(code - 7'd64);
  endfunction

  // Sign and magnitude for the slicer port
  function automatic logic [5:0] sign_magnitude(logic signed [5:0] value);
    return (value < 0) ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
  endfunction

  // Interpolate the trim from the IIR weight in use
  function automatic logic signed [5:0] interpolate(logic signed [5:0] zero, logic signed [5:0] full,
                                                    logic [5:0] weight);
    logic signed [20:0] zero_wide, full_wide, scaled, result;
    zero_wide = 21'(zero);
    full_wide = 21'(full);
    // Scale by 65/4096 for 1/63 without a divider
    scaled = (full_wide - zero_wide) * $signed({15'd0, weight}) * 21'sd65 + 21'sd2048;
    result = zero_wide + (scaled >>> 12);
    if (result > 21'sd31)  result = 21'sd31;
    if (result < -21'sd31) result = -21'sd31;
    return result[5:0];
  endfunction

  always_comb begin
    state_d     = state_q;
    timer_d     = timer_q;
    pass_d      = pass_q;
    bit_d       = bit_q;
    saturated_d = saturated_q;
    thr_search_d     = thr_search_q;
    err_ones_d       = err_ones_q;
    zero_d           = zero_q;
    zero_saturated_d = zero_saturated_q;
    for (int s = 0; s < 4; s++) begin
      search_d[s] = search_q[s];
      ones_d[s]   = ones_q[s];
      for (int p = 0; p < 3; p++) points_d[p][s] = points_q[p][s];
    end

    case (state_q)
      StIdle: begin
        if (req_i) begin
          state_d     = StSettle;
          timer_d     = TimerBits'(SettleWords - 1);
          pass_d      = 2'd0;
          bit_d       = 3'd5;
          saturated_d = '0;
          for (int s = 0; s < 4; s++) search_d[s] = 6'd32;
        end
      end

      // Let the trims and IIR weight settle
      StSettle: begin
        for (int s = 0; s < 4; s++) ones_d[s] = '0;
        err_ones_d = '0;
        if (timer_q == '0) begin
          state_d = StDwell;
          timer_d = TimerBits'(DwellWords - 1);
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      // Count ones, then keep or clear the trial bit
      StDwell: begin
        for (int s = 0; s < 4; s++) ones_d[s] = ones_q[s] + OnesBits'(word_ones[s]);
        err_ones_d = err_ones_q + ErrOnesBits'(err_i[0]) + ErrOnesBits'(err_i[1]);
        if (timer_q == '0 && pass_q == ErrPass) begin
          // Search the error slicer zero in 7 steps, each after the threshold settle alone
          if (err_ones_d <= ErrHalf) thr_search_d[bit_q] = 1'b0;
          state_d = StSettle;
          timer_d = TimerBits'(ThrSettleWords - 1);
          if (bit_q != '0) begin
            bit_d = bit_q - 1'b1;
            thr_search_d[bit_q - 1'b1] = 1'b1;
          end else begin
            zero_d           = search_threshold(thr_search_d);
            zero_saturated_d = (thr_search_d == 7'd0) || (thr_search_d == 7'd127);
            state_d          = StDone;
          end
        end else if (timer_q == '0) begin
          for (int s = 0; s < 4; s++) begin
            if (ones_d[s] <= Half) search_d[s][bit_q] = 1'b0;
          end
          state_d = StSettle;
          timer_d = TimerBits'(SettleWords - 1);
          if (bit_q != '0) begin
            bit_d = bit_q - 1'b1;
            for (int s = 0; s < 4; s++) search_d[s][bit_q - 1'b1] = 1'b1;
          end else begin
            for (int s = 0; s < 4; s++) begin
              points_d[pass_q][s] = search_trim(search_d[s]);
              saturated_d[4*pass_q + s] = (search_d[s] == 6'd0) || (search_d[s] == 6'd63);
            end
            bit_d = 3'd5;
            for (int s = 0; s < 4; s++) search_d[s] = 6'd32;
            pass_d = pass_q + 1'b1;
            if (pass_q == 2'd2) begin
              bit_d        = 3'd6;
              thr_search_d = 7'd64;
            end
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end

      StDone: ;

      default: state_d = StIdle;
    endcase

    if (!req_i) state_d = StIdle;
  end

  // Trial trims while searching, interpolated trims after and in the error pass
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      if ((state_q == StSettle || state_q == StDwell) && pass_q != ErrPass) begin
        trim_d[s] = sign_magnitude(search_trim(search_q[s]));
      end else begin
        trim_d[s] = sign_magnitude(interpolate($signed(points_q[0][s]),
                                               $signed(iir_sign_i ? points_q[2][s] : points_q[1][s]),
                                               iir_weight_i));
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      timer_q     <= '0;
      pass_q      <= '0;
      bit_q       <= '0;
      saturated_q <= '0;
      thr_search_q     <= 7'd64;
      err_ones_q       <= '0;
      zero_q           <= '0;
      zero_saturated_q <= 1'b0;
      for (int s = 0; s < 4; s++) begin
        search_q[s] <= 6'd32;
        ones_q[s]   <= '0;
        trim_q[s]   <= '0;
        for (int p = 0; p < 3; p++) points_q[p][s] <= '0;
      end
    end else begin
      state_q     <= state_d;
      timer_q     <= timer_d;
      pass_q      <= pass_d;
      bit_q       <= bit_d;
      saturated_q <= saturated_d;
      thr_search_q     <= thr_search_d;
      err_ones_q       <= err_ones_d;
      zero_q           <= zero_d;
      zero_saturated_q <= zero_saturated_d;
      for (int s = 0; s < 4; s++) begin
        search_q[s] <= search_d[s];
        ones_q[s]   <= ones_d[s];
        trim_q[s]   <= trim_d[s];
        for (int p = 0; p < 3; p++) points_q[p][s] <= points_d[p][s];
      end
    end
  end

  // Zero, then full IIR weight of each sign, then zero for the error slicer, with the IIR input held
  assign active_o     = (state_q == StSettle) || (state_q == StDwell);
  assign iir_weight_o = (pass_q == 2'd0 || pass_q == ErrPass) ? 6'd0 : 6'd63;
  assign iir_sign_o   = (pass_q == 2'd2);
  assign trim_o       = {trim_q[3], trim_q[2], trim_q[1], trim_q[0]};
  assign done_o       = (state_q == StDone) && req_i;
  assign fail_o       = done_o && (saturated_q != '0);
  assign saturated_o  = saturated_q;

  // A zero at a rail is reported but does not fail calibration
  assign thr_active_o    = active_o && (pass_q == ErrPass);
  assign thr_trial_o     = threshold_port(search_threshold(thr_search_q));
  assign thr_zero_o      = zero_q;
  assign thr_saturated_o = zero_saturated_q;

endmodule
