# harx_ctrl: register map

A synchronous bus on clk_ref: `reg_addr[5:0]`, `reg_wdata[31:0]`, `reg_we` (a write in each
clk_ref cycle with reg_we high), `reg_rdata[31:0]` (the addressed register, registered: valid
one cycle after reg_addr). Unmapped addresses read 0 and ignore writes. The addresses and fields
are those of the SystemVerilog package `harx_regs_pkg` (rtl/harx_regs_pkg.sv); this page and
that package must agree.

| addr | name | access | fields (bit: name, reset value) |
|---|---|---|---|
| 0x00 | CTRL | rw | 0: enable (1); 3:1 start_band (3); 4: force_band (0); 7:5 forced_band (0); 8: prbs_sel (0 = PRBS7, 1 = PRBS31); 10:9 loop_mode (0 = auto: search, trim, lock and fall back; 1 = hold: no fall back once locked; 2 = open: trim, never hand over); 11: clear (write 1: clears the checker's counters, reads 0). A write restarts the sequence from start_band. |
| 0x01 | STATUS | ro | 3:0 state (0 RESET, 1 START, 2 BAND, 3 TRIM_COARSE, 4 TRIM_FINE, 5 HANDOVER, 6 LOCKED, 7 CAL_FAIL, 8 IDLE); 6:4 band; 7: lock; 8: cal_fail; 9: checker in sync; 10: pd_en; 11: vctl_preset |
| 0x02 | COUNT | ro | 15:0 the last count N; 31:16 its window W |
| 0x03 | TRIM | ro | 15:0 trim pulses sent since the last restart (up plus down); 23:16 trim counts made; 31:24 losses of lock since the last restart (saturating) |
| 0x04 | ERRORS | ro | checker errors (saturating) |
| 0x05 | BITS | ro | bits checked in sync (saturating) |
| 0x06 | ID | ro | 0x48525801 ("HRX", version 1) |
