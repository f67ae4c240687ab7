rtl/rx_pkg.sv
rtl/sync_2ff.sv
rtl/cdc_bus.sv
rtl/word_pack.sv
rtl/freq_acq.sv
rtl/seq.sv
rtl/cdr_int.sv
rtl/offset_cal.sv
rtl/sslms.sv
rtl/eq_search.sv
rtl/eye_mon.sv
rtl/prbs.sv
rtl/regs.sv
rtl/rx_ctrl.sv
