// Bus crossing by toggle handshake
module cdc_bus #(
  parameter int unsigned     Width      = 8,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             clk_src_i,
  input  logic             rst_src_ni,
  input  logic [Width-1:0] src_data_i,

  input  logic             clk_dst_i,
  input  logic             rst_dst_ni,
  output logic [Width-1:0] dst_data_o
);

  logic             src_req_q;
  logic [Width-1:0] src_hold_q;
  logic             src_ack;
  logic             dst_req;
  logic             dst_ack_q;

  // Take a new snapshot once the last one is acknowledged
  sync_2ff #(.Width(1)) u_ack_sync (
    .clk_i  (clk_src_i),
    .rst_ni (rst_src_ni),
    .d_i    (dst_ack_q),
    .q_o    (src_ack)
  );

  always_ff @(posedge clk_src_i or negedge rst_src_ni) begin
    if (!rst_src_ni) begin
      src_req_q  <= 1'b0;
      src_hold_q <= ResetValue;
    end else if (src_ack == src_req_q) begin
      src_req_q  <= ~src_req_q;
      src_hold_q <= src_data_i;
    end
  end

  // Capture the held snapshot on a request edge
  sync_2ff #(.Width(1)) u_req_sync (
    .clk_i  (clk_dst_i),
    .rst_ni (rst_dst_ni),
    .d_i    (src_req_q),
    .q_o    (dst_req)
  );

  always_ff @(posedge clk_dst_i or negedge rst_dst_ni) begin
    if (!rst_dst_ni) begin
      dst_ack_q  <= 1'b0;
      dst_data_o <= ResetValue;
    end else if (dst_req != dst_ack_q) begin
      dst_ack_q  <= dst_req;
      dst_data_o <= src_hold_q;
    end
  end

endmodule
