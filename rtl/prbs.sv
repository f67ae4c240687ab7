// PRBS generator and checker
module prbs #(
  parameter int unsigned SyncWords = 4,
  parameter int unsigned LossBits  = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        mode_i,
  input  logic        gen_enable_i,
  input  logic        check_enable_i,
  input  logic        clear_i,
  input  logic [15:0] data_i,

  output logic [15:0] gen_word_o,
  output logic        synced_o,
  output logic [15:0] errors_o
);

  typedef enum logic [0:0] {StSeek, StLocked} state_e;

  state_e      state_q, state_d;
  logic [30:0] gen_q, gen_d;
  logic [30:0] history_q, history_d;
  logic [15:0] gen_word;
  logic [15:0] mismatch;
  logic [4:0]  mismatches;
  logic [2:0]  clean_q, clean_d;
  logic [15:0] errors_q, errors_d;

  // Next bit of x^7 + x^6 + 1 or x^31 + x^28 + 1
  function automatic logic next_bit(logic [30:0] history, logic mode);
    logic [30:0] taps;
    taps = mode ? 31'h48000000 : 31'h00000060;
    return ^(history & taps);
  endfunction

  // Generate 16 bits, first in bit 0
  always_comb begin
    gen_d = gen_q;
    for (int i = 0; i < 16; i++) begin
      gen_word[i] = next_bit(gen_d, mode_i);
      gen_d       = {gen_d[29:0], gen_word[i]};
    end
  end

  // Predict each bit and compare
  always_comb begin
    history_d = history_q;
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = data_i[i] != next_bit(history_d, mode_i);
      history_d   = {history_d[29:0], (state_q == StLocked) ? next_bit(history_d, mode_i) : data_i[i]};
    end
    mismatches = '0;
    for (int i = 0; i < 16; i++) mismatches = mismatches + 5'(mismatch[i]);
  end

  always_comb begin
    state_d  = state_q;
    clean_d  = clean_q;
    errors_d = errors_q;
    case (state_q)
      StSeek: begin
        clean_d = (mismatches != '0) ? '0 : clean_q + 1'b1;
        if (clean_q == 3'(SyncWords - 1) && mismatches == '0) begin
          state_d = StLocked;
          clean_d = '0;
        end
      end
      StLocked: begin
        errors_d = (errors_q > 16'hffff - 16'(mismatches)) ? 16'hffff : errors_q + 16'(mismatches);
        if (mismatches >= 5'(LossBits)) state_d = StSeek;
      end
      default: state_d = StSeek;
    endcase
    if (clear_i) errors_d = '0;
    if (!check_enable_i) state_d = StSeek;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_q      <= '1;
      history_q  <= '0;
      state_q    <= StSeek;
      clean_q    <= '0;
      errors_q   <= '0;
      gen_word_o <= '0;
    end else begin
      if (gen_enable_i) gen_q <= gen_d;
      history_q  <= history_d;
      state_q    <= state_d;
      clean_q    <= clean_d;
      errors_q   <= errors_d;
      gen_word_o <= gen_word;
    end
  end

  assign synced_o = (state_q == StLocked);
  assign errors_o = errors_q;

`ifndef SYNTHESIS
  initial begin
    begin : SyncRange
      assert (SyncWords >= 2 && SyncWords <= 8) else $fatal(1, "SyncWords must be 2 to 8");
    end
  end
`endif

endmodule
