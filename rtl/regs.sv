// Register block
module regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Host port
  input  logic [5:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,

  // Control
  output logic        enable_o,
  output logic        monitor_enable_o,
  output logic        adapt_in_run_o,
  output logic        prbs_mode_o,
  output logic        prbs_check_o,
  output logic        prbs_gen_out_o,
  output logic        restart_o,
  output logic        clear_fail_o,
  output logic        prbs_clear_toggle_o,
  output logic        margin_toggle_o,

  // Overrides
  output logic [6:0]  ovr_enable_o,
  output logic [4:0]  ovr_band_o,
  output logic [7:0]  ovr_fine_o,
  output logic [6:0]  ovr_dt_o,
  output logic [10:0] ovr_iir_o,
  output logic [3:0][5:0] ovr_trim_o,
  output logic [6:0]  ovr_err_thr_o,
  output logic        ovr_gear_o,

  // Status
  input  logic        lock_i,
  input  logic [2:0]  state_i,
  input  logic [3:0]  fail_code_i,
  input  logic [2:0]  fail_state_i,
  input  logic [15:0] restarts_i,
  input  logic        freq_fail_i,
  input  logic        cal_fail_i,
  input  logic        cdr_locked_i,
  input  logic        gear_i,
  input  logic        prbs_synced_i,
  input  logic        cal_done_i,
  input  logic        adapt_done_i,
  input  logic [4:0]  band_i,
  input  logic [7:0]  fine_i,
  input  logic [6:0]  dt_i,
  input  logic [10:0] iir_i,
  input  logic [6:0]  err_thr_i,
  input  logic [3:0][5:0] trim_i,
  input  logic [11:0] cal_saturated_i,
  input  logic [6:0]  err_zero_i,
  input  logic        err_zero_saturated_i,
  input  logic [15:0] prbs_errors_i,
  input  logic [6:0]  eye_margin_i,
  input  logic [3:0]  best_share_i,
  input  logic [3:0]  best_tau_i,

  // Eye-margin monitor
  input  logic        margin_echo_i,
  input  logic        margin_busy_i,
  input  logic        margin_done_i,
  input  logic        margin_refused_i,
  input  logic        margin_unlocked_i,
  input  logic        margin_override_i,
  input  logic        margin_aborted_i,
  input  logic [7:0]  margin_upper_i,
  input  logic        margin_upper_found_i,
  input  logic [7:0]  margin_lower_i,
  input  logic        margin_lower_found_i
);

  // Addresses
  localparam logic [5:0] AddrCtrl       = 6'h00;
  localparam logic [5:0] AddrCmd        = 6'h01;
  localparam logic [5:0] AddrStatus     = 6'h02;
  localparam logic [5:0] AddrFail       = 6'h03;
  localparam logic [5:0] AddrRestarts   = 6'h04;
  localparam logic [5:0] AddrBandFine   = 6'h05;
  localparam logic [5:0] AddrDt         = 6'h06;
  localparam logic [5:0] AddrIir        = 6'h07;
  localparam logic [5:0] AddrErrThr     = 6'h08;
  localparam logic [5:0] AddrTrimData   = 6'h09;
  localparam logic [5:0] AddrTrimEdge   = 6'h0a;
  localparam logic [5:0] AddrCalSat     = 6'h0b;
  localparam logic [5:0] AddrPrbsErrors = 6'h0c;
  localparam logic [5:0] AddrEyeMargin  = 6'h0d;
  localparam logic [5:0] AddrErrZero    = 6'h0e;
  localparam logic [5:0] AddrOvrEnable  = 6'h10;
  localparam logic [5:0] AddrOvrBand    = 6'h11;
  localparam logic [5:0] AddrOvrDt      = 6'h12;
  localparam logic [5:0] AddrOvrIir     = 6'h13;
  localparam logic [5:0] AddrOvrTrimD   = 6'h14;
  localparam logic [5:0] AddrOvrTrimE   = 6'h15;
  localparam logic [5:0] AddrOvrThr     = 6'h16;
  localparam logic [5:0] AddrMonCmd     = 6'h18;
  localparam logic [5:0] AddrMonStatus  = 6'h19;
  localparam logic [5:0] AddrMonUpper   = 6'h1a;
  localparam logic [5:0] AddrMonLower   = 6'h1b;

  localparam logic [5:0]  CtrlReset    = 6'b010111;
  localparam logic [12:0] OvrBandReset = {8'd128, 5'd16};
  localparam logic [10:0] OvrIirReset  = {4'd8, 7'd0};

  logic [5:0]  ctrl_q;
  logic [1:0]  cmd_q;
  logic        unused_wdata;
  logic        prbs_toggle_q;
  logic [6:0]  ovr_enable_q;
  logic [12:0] ovr_band_q;
  logic [6:0]  ovr_dt_q;
  logic [10:0] ovr_iir_q;
  logic [11:0] ovr_trim_data_q, ovr_trim_edge_q;
  logic [7:0]  ovr_thr_q;
  logic        margin_toggle_q;
  logic        margin_pending;

  // Write, with one-cycle command pulses
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q          <= CtrlReset;
      cmd_q           <= '0;
      prbs_toggle_q   <= 1'b0;
      margin_toggle_q <= 1'b0;
      ovr_enable_q    <= '0;
      ovr_band_q      <= OvrBandReset;
      ovr_dt_q        <= '0;
      ovr_iir_q       <= OvrIirReset;
      ovr_trim_data_q <= '0;
      ovr_trim_edge_q <= '0;
      ovr_thr_q       <= '0;
    end else begin
      cmd_q <= '0;
      if (we_i) begin
        case (addr_i)
          AddrCtrl:      ctrl_q          <= wdata_i[5:0];
          AddrCmd: begin
            cmd_q         <= wdata_i[1:0];
            prbs_toggle_q <= prbs_toggle_q ^ wdata_i[2];
          end
          AddrOvrEnable: ovr_enable_q      <= wdata_i[6:0];
          AddrOvrBand:   ovr_band_q      <= {wdata_i[15:8], wdata_i[4:0]};
          AddrOvrDt:     ovr_dt_q        <= wdata_i[6:0];
          AddrOvrIir:    ovr_iir_q       <= {wdata_i[11:8], wdata_i[6:0]};
          AddrOvrTrimD:  ovr_trim_data_q <= {wdata_i[13:8], wdata_i[5:0]};
          AddrOvrTrimE:  ovr_trim_edge_q <= {wdata_i[13:8], wdata_i[5:0]};
          AddrOvrThr:    ovr_thr_q       <= {wdata_i[8], wdata_i[6:0]};
          AddrMonCmd:    margin_toggle_q <= margin_toggle_q ^ wdata_i[0];
          default: ;
        endcase
      end
    end
  end

  // A command counts as busy until the monitor has echoed it, and the last outcome is hidden till then
  assign margin_pending = (margin_toggle_q != margin_echo_i);

  // Read
  always_comb begin
    rdata_o = '0;
    case (addr_i)
      AddrCtrl:       rdata_o = {10'd0, ctrl_q};
      AddrStatus:     rdata_o = {4'd0, adapt_done_i, cal_done_i, prbs_synced_i, gear_i, cdr_locked_i,
                                 cal_fail_i, freq_fail_i, fail_code_i != 4'd0, state_i, lock_i};
      AddrFail:       rdata_o = {9'd0, fail_state_i, fail_code_i};
      AddrRestarts:   rdata_o = restarts_i;
      AddrBandFine:   rdata_o = {fine_i, 3'd0, band_i};
      AddrDt:         rdata_o = {9'd0, dt_i};
      AddrIir:        rdata_o = {4'd0, iir_i[10:7], 1'b0, iir_i[6:0]};
      AddrErrThr:     rdata_o = {9'd0, err_thr_i};
      AddrTrimData:   rdata_o = {2'd0, trim_i[1], 2'd0, trim_i[0]};
      AddrTrimEdge:   rdata_o = {2'd0, trim_i[3], 2'd0, trim_i[2]};
      AddrCalSat:     rdata_o = {4'd0, cal_saturated_i};
      AddrPrbsErrors: rdata_o = prbs_errors_i;
      AddrEyeMargin:  rdata_o = {best_tau_i, best_share_i, 1'b0, eye_margin_i};
      AddrErrZero:    rdata_o = {7'd0, err_zero_saturated_i, 1'b0, err_zero_i};
      AddrOvrEnable:  rdata_o = {9'd0, ovr_enable_q};
      AddrOvrBand:    rdata_o = {ovr_band_q[12:5], 3'd0, ovr_band_q[4:0]};
      AddrOvrDt:      rdata_o = {9'd0, ovr_dt_q};
      AddrOvrIir:     rdata_o = {4'd0, ovr_iir_q[10:7], 1'b0, ovr_iir_q[6:0]};
      AddrOvrTrimD:   rdata_o = {2'd0, ovr_trim_data_q[11:6], 2'd0, ovr_trim_data_q[5:0]};
      AddrOvrTrimE:   rdata_o = {2'd0, ovr_trim_edge_q[11:6], 2'd0, ovr_trim_edge_q[5:0]};
      AddrOvrThr:     rdata_o = {7'd0, ovr_thr_q[7], 1'b0, ovr_thr_q[6:0]};
      AddrMonStatus:  rdata_o = {10'd0, {margin_override_i, margin_unlocked_i, margin_aborted_i,
                                         margin_refused_i, margin_done_i} & {5{!margin_pending}},
                                 margin_pending || margin_busy_i};
      AddrMonUpper:   rdata_o = {7'd0, margin_upper_found_i, margin_upper_i};
      AddrMonLower:   rdata_o = {7'd0, margin_lower_found_i, margin_lower_i};
      default:        rdata_o = '0;
    endcase
  end

  assign unused_wdata = wdata_i[7];

  assign enable_o            = ctrl_q[0];
  assign monitor_enable_o    = ctrl_q[1];
  assign adapt_in_run_o      = ctrl_q[2];
  assign prbs_mode_o         = ctrl_q[3];
  assign prbs_check_o        = ctrl_q[4];
  assign prbs_gen_out_o      = ctrl_q[5];
  assign restart_o           = cmd_q[0];
  assign clear_fail_o        = cmd_q[1];
  assign prbs_clear_toggle_o = prbs_toggle_q;
  assign margin_toggle_o     = margin_toggle_q;

  assign ovr_enable_o  = ovr_enable_q;
  assign ovr_band_o    = ovr_band_q[4:0];
  assign ovr_fine_o    = ovr_band_q[12:5];
  assign ovr_dt_o      = ovr_dt_q;
  assign ovr_iir_o     = ovr_iir_q;
  assign ovr_trim_o    = {ovr_trim_edge_q[11:6], ovr_trim_edge_q[5:0], ovr_trim_data_q[11:6], ovr_trim_data_q[5:0]};
  assign ovr_err_thr_o = ovr_thr_q[6:0];
  assign ovr_gear_o    = ovr_thr_q[7];

endmodule
