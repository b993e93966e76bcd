// harx_regs: the register block of docs/registers.md (clk_ref bus) and every control or status
// crossing between clk_ref and the checker's fdiv domain.
//
// Bus: a write in each clk_ref cycle with reg_we high; reg_rdata is registered, the register at
// reg_addr one cycle before. Unmapped addresses read 0 and ignore writes.
// CTRL: bits 10:0 stored; bit 11 (clear) is a strobe and reads 0. A write to CTRL restarts the
// sequencer (restart, one cycle), except a clear-only write: clear = 1 and bits 10:0 equal to
// what CTRL holds, which clears the checker's counters and leaves the sequence running.
// Crossings (each one a synchroniser or a handshake, nothing sampled raw):
// - prbs_sel to fdiv: a level through harx_sync.
// - clear to fdiv: a toggle (clr_tgl) through harx_sync; each change is one clear_fdiv cycle.
// - the checker's in_sync to clk_ref: a level through harx_sync.
// - errors and bits (32 bits each, fdiv) to clk_ref: a two-phase (toggle) handshake. clk_ref
//   toggles snap_req; when the change arrives in fdiv, the fdiv side copies both counters into
//   snap (64 flops) and toggles snap_ack; when that change arrives in clk_ref, snap has been
//   still for at least a clk_ref cycle and stays still until the next request arrives in fdiv,
//   so clk_ref copies it into its mirrors and requests again. The mirrors are refreshed about
//   every six cycles of the slower clock; with fdiv stopped they keep their last value.
//   For the flow: snap to the mirrors needs a max delay below one clk_ref period (6.4 ns).
// ERRORS and BITS read as one pair. The bus has no read strobe: a read of a register begins in
// the clk_ref cycle in which reg_addr changes to its address (reg_rdata gives that cycle's value
// one cycle later, the value a host takes) and lasts while the address stays. The first cycle
// of a read of ERRORS copies the bits mirror of that same cycle into bits_hold and sets
// bits_held; the first cycle of the next read of BITS returns bits_hold and clears bits_held;
// every other cycle of BITS returns the mirror (and every cycle of ERRORS the errors mirror).
// The two mirrors change on the same clk_ref edge, so a host that takes each value one cycle
// after it sets the address (the bus's timing) and reads ERRORS, then BITS, with any other reads
// between, gets both counters of one moment, however long each address then stays.
module harx_regs
  import harx_regs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  // bus
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,
  // CTRL, to the sequencer
  output logic        restart,
  output logic        enable,
  output logic [2:0]  start_band,
  output logic        force_band,
  output logic [2:0]  forced_band,
  output logic [1:0]  loop_mode,
  // status from the sequencer (clk_ref)
  input  logic [3:0]  seq_state,
  input  logic [2:0]  band,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic [1:0]  cal_cause,
  input  logic        pd_en,
  input  logic        vctl_preset,
  input  logic [15:0] last_n,
  input  logic [15:0] last_w,
  input  logic [15:0] trim_pulses,
  input  logic [7:0]  trim_counts,
  input  logic [7:0]  losses,
  // the checker (fdiv domain)
  input  logic        fdiv,
  input  logic        rst_fdiv_n,
  output logic        prbs_sel_fdiv,
  output logic        clear_fdiv,
  input  logic        chk_in_sync,
  input  logic [31:0] chk_errors,
  input  logic [31:0] chk_bits
);

  localparam logic [5:0] A_CTRL   = CTRL_ADDR[5:0];
  localparam logic [5:0] A_STATUS = STATUS_ADDR[5:0];
  localparam logic [5:0] A_COUNT  = COUNT_ADDR[5:0];
  localparam logic [5:0] A_TRIM   = TRIM_ADDR[5:0];
  localparam logic [5:0] A_ERRORS = ERRORS_ADDR[5:0];
  localparam logic [5:0] A_BITS   = BITS_ADDR[5:0];
  localparam logic [5:0] A_ID     = ID_ADDR[5:0];
  localparam logic [10:0] CTRL_INIT = CTRL_RESET[10:0];

  // ---- CTRL ------------------------------------------------------------------------------------
  logic [10:0] ctrl;       // the stored bits 10:0
  logic        clr_tgl;    // toggles on each clear
  logic        ctrl_write;
  logic        clear_only;

  assign ctrl_write = reg_we && (reg_addr == A_CTRL);
  assign clear_only = reg_wdata[CTRL_CLEAR_BIT] && (reg_wdata[10:0] == ctrl);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl    <= CTRL_INIT;
      restart <= 1'b0;
      clr_tgl <= 1'b0;
    end else begin
      restart <= ctrl_write && !clear_only;
      if (ctrl_write) begin
        ctrl <= reg_wdata[10:0];
        if (reg_wdata[CTRL_CLEAR_BIT]) clr_tgl <= ~clr_tgl;
      end
    end
  end

  assign enable      = ctrl[CTRL_ENABLE_BIT];
  assign start_band  = ctrl[CTRL_START_BAND_LSB +: CTRL_START_BAND_WIDTH];
  assign force_band  = ctrl[CTRL_FORCE_BAND_BIT];
  assign forced_band = ctrl[CTRL_FORCED_BAND_LSB +: CTRL_FORCED_BAND_WIDTH];
  assign loop_mode   = ctrl[CTRL_LOOP_MODE_LSB +: CTRL_LOOP_MODE_WIDTH];

  // ---- into fdiv: prbs_sel (level), clear (toggle) ---------------------------------------------
  logic clr_tgl_f;
  logic clr_tgl_f_q;

  harx_sync #(.WIDTH(2)) u_to_fdiv (
    .clk   (fdiv),
    .rst_n (rst_fdiv_n),
    .d     ({ctrl[CTRL_PRBS_SEL_BIT], clr_tgl}),
    .q     ({prbs_sel_fdiv, clr_tgl_f})
  );

  always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) begin
      clr_tgl_f_q <= 1'b0;
      clear_fdiv  <= 1'b0;
    end else begin
      clr_tgl_f_q <= clr_tgl_f;
      clear_fdiv  <= clr_tgl_f ^ clr_tgl_f_q;
    end
  end

  // ---- the counters' handshake: fdiv side ------------------------------------------------------
  logic        snap_req;     // clk_ref
  logic        snap_req_f;   // in fdiv
  logic        snap_ack;     // fdiv
  logic        snap_ack_r;   // in clk_ref
  logic [31:0] snap_errors;
  logic [31:0] snap_bits;

  harx_sync #(.WIDTH(1)) u_req_sync (
    .clk   (fdiv),
    .rst_n (rst_fdiv_n),
    .d     (snap_req),
    .q     (snap_req_f)
  );

  always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) begin
      snap_ack    <= 1'b0;
      snap_errors <= 32'd0;
      snap_bits   <= 32'd0;
    end else if (snap_req_f != snap_ack) begin
      snap_ack    <= snap_req_f;
      snap_errors <= chk_errors;
      snap_bits   <= chk_bits;
    end
  end

  // ---- the counters' handshake and the in_sync level: clk_ref side -----------------------------
  logic        in_sync_r;
  logic [31:0] errors_r;
  logic [31:0] bits_r;

  harx_sync #(.WIDTH(2)) u_to_ref (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({snap_ack, chk_in_sync}),
    .q     ({snap_ack_r, in_sync_r})
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snap_req <= 1'b0;
      errors_r <= 32'd0;
      bits_r   <= 32'd0;
    end else if (snap_ack_r == snap_req) begin
      // The last request is answered: snap is still.
      errors_r <= snap_errors;
      bits_r   <= snap_bits;
      snap_req <= ~snap_req;
    end
  end

  // ---- ERRORS and BITS as one pair: the BITS of the last ERRORS read's first cycle -------------
  logic [31:0] bits_hold;
  logic        bits_held;
  logic        on_errors;    // reg_addr was ERRORS in the cycle before
  logic        read_errors;
  logic        read_bits;

  assign read_errors = (reg_addr == A_ERRORS);
  assign read_bits   = (reg_addr == A_BITS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_hold <= 32'd0;
      bits_held <= 1'b0;
      on_errors <= 1'b0;
    end else begin
      on_errors <= read_errors;
      if (read_errors && !on_errors) begin
        bits_hold <= bits_r;
        bits_held <= 1'b1;
      end else if (read_bits) begin
        bits_held <= 1'b0;
      end
    end
  end

  // ---- read ------------------------------------------------------------------------------------
  logic [31:0] status;
  always_comb begin
    status = 32'd0;
    status[STATUS_STATE_LSB +: STATUS_STATE_WIDTH] = seq_state;
    status[STATUS_BAND_LSB +: STATUS_BAND_WIDTH]   = band;
    status[STATUS_LOCK_BIT]        = lock;
    status[STATUS_CAL_FAIL_BIT]    = cal_fail;
    status[STATUS_CHK_SYNC_BIT]    = in_sync_r;
    status[STATUS_PD_EN_BIT]       = pd_en;
    status[STATUS_VCTL_PRESET_BIT] = vctl_preset;
    status[STATUS_CAL_CAUSE_LSB +: STATUS_CAL_CAUSE_WIDTH] = cal_cause;
  end

  logic [31:0] rdata_next;
  always_comb begin
    case (reg_addr)
      A_CTRL:   rdata_next = {21'd0, ctrl};
      A_STATUS: rdata_next = status;
      A_COUNT:  rdata_next = {last_w, last_n};
      A_TRIM:   rdata_next = {losses, trim_counts, trim_pulses};
      A_ERRORS: rdata_next = errors_r;
      A_BITS:   rdata_next = bits_held ? bits_hold : bits_r;
      A_ID:     rdata_next = ID_VALUE;
      default:  rdata_next = 32'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= 32'd0;
    else        reg_rdata <= rdata_next;
  end

endmodule
