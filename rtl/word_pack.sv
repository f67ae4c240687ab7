// Demux word packing
module word_pack #(
  parameter int unsigned ErrSlot = 2
) (
  input  logic        clk_1g_i,
  input  logic        rst_1g_ni,
  input  logic [15:0] dmx_i,
  input  logic        err_i,

  input  logic        clk_rec_i,
  input  logic        rst_rec_ni,
  output logic [15:0] rec_data_o,
  output logic [15:0] rec_edge_o,
  output logic [1:0]  rec_err_o,
  output logic [1:0]  rec_err_data_o,
  output logic [1:0]  rec_err_prev_o
);

  logic [15:0] new_word_q, old_word_q;
  logic        new_err_q, old_err_q;
  logic [7:0]  old_data, new_data, old_edge, new_edge;
  logic [15:0] data_d, edge_d;
  logic [1:0]  err_data_d, err_prev_d;
  logic        last_bit_q;

  // Register two demux words at 1 GHz
  always_ff @(posedge clk_1g_i or negedge rst_1g_ni) begin
    if (!rst_1g_ni) begin
      new_word_q <= '0;
      old_word_q <= '0;
      new_err_q  <= 1'b0;
      old_err_q  <= 1'b0;
    end else begin
      new_word_q <= dmx_i;
      old_word_q <= new_word_q;
      new_err_q  <= err_i;
      old_err_q  <= new_err_q;
    end
  end

  // Put data and edges in time order
  always_comb begin
    for (int i = 0; i < 4; i++) begin
      old_data[2*i]     = old_word_q[i];
      old_data[2*i + 1] = old_word_q[4 + i];
      old_edge[2*i]     = old_word_q[8 + i];
      old_edge[2*i + 1] = old_word_q[12 + i];
      new_data[2*i]     = new_word_q[i];
      new_data[2*i + 1] = new_word_q[4 + i];
      new_edge[2*i]     = new_word_q[8 + i];
      new_edge[2*i + 1] = new_word_q[12 + i];
    end
    data_d = {new_data, old_data};
    edge_d = {new_edge, old_edge};
  end

  // Pair each error decision with its data bit and the bit before
  always_comb begin
    err_data_d[0] = data_d[2*ErrSlot];
    err_data_d[1] = data_d[8 + 2*ErrSlot];
    err_prev_d[1] = data_d[8 + 2*ErrSlot - 1];
    err_prev_d[0] = (ErrSlot == 0) ? last_bit_q : data_d[(2*ErrSlot + 15) % 16];
  end

  // Retime at 500 MHz
  // Note that clk_1g_i and clk_rec_i come aligned from one divider, so this capture is timed as a
  // synchronous path and the pair is always two whole words.
  always_ff @(posedge clk_rec_i or negedge rst_rec_ni) begin
    if (!rst_rec_ni) begin
      rec_data_o     <= '0;
      rec_edge_o     <= '0;
      rec_err_o      <= '0;
      rec_err_data_o <= '0;
      rec_err_prev_o <= '0;
      last_bit_q     <= 1'b0;
    end else begin
      rec_data_o     <= data_d;
      rec_edge_o     <= edge_d;
      rec_err_o      <= {new_err_q, old_err_q};
      rec_err_data_o <= err_data_d;
      rec_err_prev_o <= err_prev_d;
      last_bit_q     <= data_d[15];
    end
  end

`ifndef SYNTHESIS
  initial begin
    begin : ErrSlotRange
      assert (ErrSlot < 4) else $fatal(1, "ErrSlot must be 0 to 3");
    end
  end
`endif

endmodule
