// harx_regs_pkg: the register map of harx_ctrl (docs/registers.md) and the sequencer's state
// encoding, as plain constants.
//
// Every constant is one line `localparam int NAME = VALUE;` so that a small script can turn this
// package into a C header line by line; nothing else in the package may take that form. Each
// field has NAME_BIT (one-bit fields) or NAME_LSB and NAME_WIDTH (wider fields), and NAME_RESET
// where the field is writable. Addresses are word addresses on the 6-bit reg_addr bus.
// Not every constant is used by the RTL (some serve software through the header), hence the
// lint waiver for unused parameters around the package.
/* verilator lint_off UNUSEDPARAM */
package harx_regs_pkg;

  // ---- the bus ---------------------------------------------------------------------------------
  localparam int REG_ADDR_WIDTH = 6;
  localparam int REG_DATA_WIDTH = 32;

  // ---- CTRL (0x00, rw) -------------------------------------------------------------------------
  localparam int CTRL_ADDR = 32'h00;
  localparam int CTRL_ENABLE_BIT = 0;
  localparam int CTRL_ENABLE_RESET = 1;
  localparam int CTRL_START_BAND_LSB = 1;
  localparam int CTRL_START_BAND_WIDTH = 3;
  localparam int CTRL_START_BAND_RESET = 3;
  localparam int CTRL_FORCE_BAND_BIT = 4;
  localparam int CTRL_FORCE_BAND_RESET = 0;
  localparam int CTRL_FORCED_BAND_LSB = 5;
  localparam int CTRL_FORCED_BAND_WIDTH = 3;
  localparam int CTRL_FORCED_BAND_RESET = 0;
  localparam int CTRL_PRBS_SEL_BIT = 8;
  localparam int CTRL_PRBS_SEL_RESET = 0;
  localparam int CTRL_LOOP_MODE_LSB = 9;
  localparam int CTRL_LOOP_MODE_WIDTH = 2;
  localparam int CTRL_LOOP_MODE_RESET = 0;
  localparam int CTRL_CLEAR_BIT = 11;
  // The whole register after reset: enable 1, start_band 3, everything else 0.
  localparam int CTRL_RESET = 32'h0000_0007;
  // The stored bits (10:0); clear (bit 11) is a strobe and reads 0.
  localparam int CTRL_STORED_MASK = 32'h0000_07ff;

  // CTRL.prbs_sel values
  localparam int PRBS_SEL_PRBS7 = 0;
  localparam int PRBS_SEL_PRBS31 = 1;

  // CTRL.loop_mode values (3 is reserved and behaves as LOOP_MODE_AUTO)
  localparam int LOOP_MODE_AUTO = 0;
  localparam int LOOP_MODE_HOLD = 1;
  localparam int LOOP_MODE_OPEN = 2;

  // ---- STATUS (0x01, ro) -----------------------------------------------------------------------
  localparam int STATUS_ADDR = 32'h01;
  localparam int STATUS_STATE_LSB = 0;
  localparam int STATUS_STATE_WIDTH = 4;
  localparam int STATUS_BAND_LSB = 4;
  localparam int STATUS_BAND_WIDTH = 3;
  localparam int STATUS_LOCK_BIT = 7;
  localparam int STATUS_CAL_FAIL_BIT = 8;
  localparam int STATUS_CHK_SYNC_BIT = 9;
  localparam int STATUS_PD_EN_BIT = 10;
  localparam int STATUS_VCTL_PRESET_BIT = 11;
  localparam int STATUS_CAL_CAUSE_LSB = 12;
  localparam int STATUS_CAL_CAUSE_WIDTH = 2;

  // STATUS.cal_cause values: the cause of the last CAL_FAIL, kept until a lock or a reset
  // (a restart keeps it)
  localparam int CAL_CAUSE_NONE = 0;
  localparam int CAL_CAUSE_BAND = 1;
  localparam int CAL_CAUSE_TIMEOUT = 2;
  localparam int CAL_CAUSE_NO_COUNT = 3;

  // ---- COUNT (0x02, ro) ------------------------------------------------------------------------
  localparam int COUNT_ADDR = 32'h02;
  localparam int COUNT_N_LSB = 0;
  localparam int COUNT_N_WIDTH = 16;
  localparam int COUNT_W_LSB = 16;
  localparam int COUNT_W_WIDTH = 16;

  // ---- TRIM (0x03, ro) -------------------------------------------------------------------------
  localparam int TRIM_ADDR = 32'h03;
  localparam int TRIM_PULSES_LSB = 0;
  localparam int TRIM_PULSES_WIDTH = 16;
  localparam int TRIM_COUNTS_LSB = 16;
  localparam int TRIM_COUNTS_WIDTH = 8;
  localparam int TRIM_LOSSES_LSB = 24;
  localparam int TRIM_LOSSES_WIDTH = 8;

  // ---- ERRORS (0x04, ro), BITS (0x05, ro) ------------------------------------------------------
  localparam int ERRORS_ADDR = 32'h04;
  localparam int ERRORS_WIDTH = 32;
  localparam int BITS_ADDR = 32'h05;
  localparam int BITS_WIDTH = 32;

  // ---- ID (0x06, ro) ---------------------------------------------------------------------------
  localparam int ID_ADDR = 32'h06;
  localparam int ID_VALUE = 32'h4852_5801;

  // ---- the sequencer's states (STATUS.state) ---------------------------------------------------
  localparam int STATE_WIDTH = 4;
  localparam int ST_RESET = 0;
  localparam int ST_START = 1;
  localparam int ST_BAND = 2;
  localparam int ST_TRIM_COARSE = 3;
  localparam int ST_TRIM_FINE = 4;
  localparam int ST_HANDOVER = 5;
  localparam int ST_LOCKED = 6;
  localparam int ST_CAL_FAIL = 7;
  localparam int ST_IDLE = 8;

endpackage
/* verilator lint_on UNUSEDPARAM */
