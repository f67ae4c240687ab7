// Sign-sign LMS
module sslms
  import rx_pkg::*;
#(
  parameter int unsigned FracBits      = 8,
  parameter int unsigned TapStepLog2   = 2,
  parameter int unsigned ThrStepLog2   = 2
) (
  input  logic              clk_i,
  input  logic              rst_ni,

  input  logic              adapt_i,
  input  logic [3:0]        share_i,
  input  logic              thr_force_i,
  input  logic signed [7:0] thr_force_code_i,
  input  logic signed [6:0] thr_zero_i,
  input  logic [1:0]        err_i,
  input  logic [1:0]        err_data_i,
  input  logic [1:0]        err_prev_i,

  output logic [5:0]        dt_weight_o,
  output logic              dt_sign_o,
  output logic [5:0]        iir_weight_o,
  output logic              iir_sign_o,
  output logic [6:0]        err_thr_o
);

  localparam int unsigned AccBits = 7 + FracBits;
  localparam logic signed [AccBits-1:0] AccMax = AccBits'(63 <<< FracBits);
  localparam logic signed [AccBits-1:0] AccMin = -AccMax;
  localparam logic signed [AccBits-1:0] TapStep = AccBits'(1 <<< TapStepLog2);
  localparam int unsigned ThrBits = 8 + FracBits;
  localparam logic signed [ThrBits-1:0] ThrStep = ThrBits'(1 <<< ThrStepLog2);

  logic signed [AccBits-1:0] tap_q, tap_d;
  logic signed [ThrBits-1:0] thr_q, thr_d;
  logic signed [ThrBits-1:0] thr_max, thr_min;
  logic signed [6:0]         tap_code, thr_code;
  logic signed [7:0]         lms_code;
  logic [5:0]                tap_magnitude, iir_magnitude;
  logic [8:0]                iir_product;
  logic                      unused_bits;
  logic [5:0]                dt_weight_d, iir_weight_d;
  logic                      sign_d;
  logic [6:0]                err_thr_d;

  // Rounded integer code of an accumulator
  function automatic logic signed [6:0] to_code(logic signed [AccBits-1:0] value);
    return 7'((value + AccBits'(1 <<< (FracBits - 1))) >>> FracBits);
  endfunction

  // Step inside a window, in the threshold's width, which also holds every tap value
  function automatic logic signed [ThrBits-1:0] add_window(logic signed [ThrBits-1:0] value,
                                                           logic signed [ThrBits-1:0] step,
                                                           logic signed [ThrBits-1:0] low,
                                                           logic signed [ThrBits-1:0] high);
    logic signed [ThrBits:0] sum;
    sum = (ThrBits+1)'(value) + (ThrBits+1)'(step);
    if (sum > (ThrBits+1)'(high)) return high;
    if (sum < (ThrBits+1)'(low)) return low;
    return sum[ThrBits-1:0];
  endfunction

  // Keep one more integer bit for the threshold, so that with a zero of either sign it reaches
  // both rails of the port. Limiting it to plus and minus 63 would cut the reach by the zero.
  always_comb begin
    thr_max = ThrBits'((63 - int'(thr_zero_i)) <<< FracBits);
    thr_min = ThrBits'((-63 - int'(thr_zero_i)) <<< FracBits);
  end

  // Update on decisions of +1 only
  always_comb begin
    tap_d = tap_q;
    thr_d = thr_q;
    if (adapt_i) begin
      for (int j = 0; j < 2; j++) begin
        if (err_data_i[j]) begin
          thr_d = add_window(thr_d, err_i[j] ? ThrStep : -ThrStep, thr_min, thr_max);
          tap_d = AccBits'(add_window(ThrBits'(tap_d), ThrBits'((err_i[j] == err_prev_i[j]) ? TapStep : -TapStep),
                                      ThrBits'(AccMin), ThrBits'(AccMax)));
        end
      end
    end
  end

  // Split the total between DT and IIR by the share in eighths
  always_comb begin
    tap_code      = to_code(tap_q);
    lms_code      = 8'((thr_q + ThrBits'(1 <<< (FracBits - 1))) >>> FracBits);
    thr_code      = threshold_sum(thr_force_i ? thr_force_code_i : lms_code, thr_zero_i);
    tap_magnitude = (tap_code < 0) ? 6'(-tap_code) : tap_code[5:0];
    iir_product   = tap_magnitude * share_i + 9'd4;
    iir_magnitude = iir_product[8:3];
    iir_weight_d  = iir_magnitude;
    dt_weight_d   = tap_magnitude - iir_magnitude;
    sign_d        = (tap_code < 0);
    err_thr_d     = threshold_port(thr_code);
  end

  assign unused_bits = ^iir_product[2:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tap_q        <= '0;
      thr_q        <= '0;
      dt_weight_o  <= '0;
      dt_sign_o    <= 1'b0;
      iir_weight_o <= '0;
      iir_sign_o   <= 1'b0;
      err_thr_o    <= '0;
    end else begin
      tap_q        <= tap_d;
      thr_q        <= thr_d;
      dt_weight_o  <= dt_weight_d;
      dt_sign_o    <= sign_d;
      iir_weight_o <= iir_weight_d;
      iir_sign_o   <= sign_d;
      err_thr_o    <= err_thr_d;
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk_i) begin
    begin : ShareRange
      assert (share_i <= 4'd8) else $error("share above 8 eighths");
    end
  end
`endif

endmodule
