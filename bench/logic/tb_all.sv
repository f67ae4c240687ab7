// Module testbenches in one build
module tb_all;

  tb_freq_acq   #(.Standalone(1'b0)) u_freq_acq ();
  tb_offset_cal #(.Standalone(1'b0)) u_offset_cal ();
  tb_cdr_int    #(.Standalone(1'b0)) u_cdr_int ();
  tb_seq        #(.Standalone(1'b0)) u_seq ();
  tb_prbs       #(.Standalone(1'b0)) u_prbs ();
  tb_eq_search  #(.Standalone(1'b0)) u_eq_search ();
  tb_eye_mon    #(.Standalone(1'b0)) u_eye_mon ();
  tb_rx_ctrl    #(.Standalone(1'b0)) u_rx_ctrl ();
  tb_bringup    #(.Standalone(1'b0)) u_bringup ();

  // Wait for every testbench, at most 2 ms of simulated time
  initial begin
    bit all_done;
    all_done = 1'b0;
    for (int i = 0; i < 2000 && !all_done; i++) begin
      #1000.0;
      all_done = u_freq_acq.bench_done && u_offset_cal.bench_done && u_cdr_int.bench_done
                 && u_seq.bench_done && u_prbs.bench_done && u_eq_search.bench_done && u_eye_mon.bench_done && u_rx_ctrl.bench_done
                 && u_bringup.bench_done;
    end
    if (!all_done) $display("all: a testbench did not finish within 2 ms");
    $finish;
  end

endmodule
