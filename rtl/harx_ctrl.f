rtl/harx_regs_pkg.sv
rtl/harx_sync.sv
rtl/harx_reset_sync.sv
rtl/harx_freq_count.sv
rtl/harx_seq.sv
rtl/harx_prbs_chk.sv
rtl/harx_gearbox.sv
rtl/harx_regs.sv
rtl/harx_ctrl.sv
