// CDR integral path
module cdr_int #(
  parameter int unsigned FracBits        = 14,
  parameter int unsigned GainAcqLog2     = 6,
  parameter int unsigned GainTrackLog2   = 4,
  parameter int unsigned PullInWords     = 512,
  parameter int unsigned LockWindowWords = 256,
  parameter int unsigned LockMinVotes    = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        req_i,
  input  logic [7:0]  init_fine_i,
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,

  output logic [7:0]  fine_o,
  output logic        gear_o,
  output logic        locked_o,
  output logic [15:0] vote_count_o
);

  localparam int unsigned AccBits    = 8 + FracBits;
  localparam int unsigned SdBits     = 6;
  localparam int unsigned TimerBits  = $clog2(PullInWords + LockWindowWords + 1);
  localparam int unsigned VoteBits   = $clog2(16 * LockWindowWords + 1);
  localparam logic [AccBits-1:0] AccMax = {8'hff, {FracBits{1'b1}}};

  logic [15:0]          prev_data_q, prev_edge_q;
  logic                 before_q;
  logic [17:0]          bits;
  logic [4:0]           ups, downs;
  logic [AccBits-1:0]   acc_q, acc_d;
  logic [SdBits-1:0]    sd_q, sd_d;
  logic                 carry;
  logic [7:0]           fine_q, fine_d;
  logic                 gear_q, gear_d;
  logic                 locked_q, locked_d;
  logic [TimerBits-1:0] timer_q, timer_d;
  logic [VoteBits-1:0]  window_votes_q, window_votes_d;
  logic signed [VoteBits:0] balance_q, balance_d;
  logic [15:0]          vote_count_q;
  logic signed [AccBits+1:0] acc_next;
  logic signed [AccBits+1:0] step;
  logic [VoteBits-1:0]  imbalance;

  // Vote on the previous word once the next bit is known
  always_comb begin
    bits = {data_i[0], prev_data_q, before_q};
    ups   = '0;
    downs = '0;
    for (int k = 0; k < 16; k++) begin
      if (bits[k] == bits[k+1] && bits[k+1] != bits[k+2]) begin
        if (prev_edge_q[k] == bits[k+2]) ups = ups + 1'b1;
        else                             downs = downs + 1'b1;
      end
    end
  end

  // Integrate the vote balance, clamped at both rails
  always_comb begin
    step = (AccBits+2)'($signed({1'b0, ups}) - $signed({1'b0, downs}));
    step = gear_q ? step <<< GainAcqLog2 : step <<< GainTrackLog2;
    acc_next = $signed({2'b00, acc_q}) + step;
    if (acc_next < 0) begin
      acc_d = '0;
    end else if (acc_next > $signed({2'b00, AccMax})) begin
      acc_d = AccMax;
    end else begin
      acc_d = acc_next[AccBits-1:0];
    end
  end

  // Dither the fraction with a first-order sigma-delta
  always_comb begin
    {carry, sd_d} = {1'b0, sd_q} + {1'b0, acc_q[FracBits-1 -: SdBits]};
    fine_d = (carry && acc_q[AccBits-1 -: 8] != 8'hff) ? acc_q[AccBits-1 -: 8] + 1'b1
                                                        : acc_q[AccBits-1 -: 8];
  end

  // Switch gear, then declare lock
  always_comb begin
    gear_d         = gear_q;
    locked_d       = locked_q;
    timer_d        = timer_q + 1'b1;
    window_votes_d = window_votes_q + VoteBits'(ups) + VoteBits'(downs);
    balance_d      = balance_q + (VoteBits+1)'(signed'({1'b0, ups})) - (VoteBits+1)'(signed'({1'b0, downs}));
    imbalance      = balance_q < 0 ? VoteBits'(-balance_q) : VoteBits'(balance_q);

    if (gear_q) begin
      if (timer_q == TimerBits'(PullInWords - 1)) begin
        gear_d  = 1'b0;
        timer_d = '0;
        window_votes_d = '0;
        balance_d      = '0;
      end
    end else if (timer_q == TimerBits'(LockWindowWords - 1)) begin
      timer_d        = '0;
      window_votes_d = '0;
      balance_d      = '0;
      if (window_votes_q >= VoteBits'(LockMinVotes) && imbalance <= (window_votes_q >> 2)) locked_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_data_q  <= '0;
      prev_edge_q  <= '0;
      before_q     <= 1'b0;
      vote_count_q <= '0;
    end else begin
      prev_data_q  <= data_i;
      prev_edge_q  <= edge_i;
      before_q     <= prev_data_q[15];
      vote_count_q <= vote_count_q + 16'(ups) + 16'(downs);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q          <= {8'd128, {FracBits{1'b0}}};
      sd_q           <= '0;
      fine_q         <= 8'd128;
      gear_q         <= 1'b1;
      locked_q       <= 1'b0;
      timer_q        <= '0;
      window_votes_q <= '0;
      balance_q      <= '0;
    end else if (!req_i) begin
      acc_q          <= {init_fine_i, {FracBits{1'b0}}};
      sd_q           <= '0;
      fine_q         <= init_fine_i;
      gear_q         <= 1'b1;
      locked_q       <= 1'b0;
      timer_q        <= '0;
      window_votes_q <= '0;
      balance_q      <= '0;
    end else begin
      acc_q          <= acc_d;
      sd_q           <= sd_d;
      fine_q         <= fine_d;
      gear_q         <= gear_d;
      locked_q       <= locked_d;
      timer_q        <= timer_d;
      window_votes_q <= window_votes_d;
      balance_q      <= balance_d;
    end
  end

  assign fine_o       = fine_q;
  // Keep the tracking gear until the CDR is enabled, because the acquisition gear's pull on the VCO
  // during frequency acquisition shifts the fine code that the count finds
  assign gear_o       = gear_q && req_i;
  assign locked_o     = locked_q && req_i;
  assign vote_count_o = vote_count_q;

`ifndef SYNTHESIS
  initial begin
    begin : GainRange
      assert (GainAcqLog2 < FracBits && GainTrackLog2 < FracBits)
        else $fatal(1, "integral gains must stay below one fine code a vote");
    end
  end
`endif

endmodule
