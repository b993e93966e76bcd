// harx_ctrl: the logic of the harx slice (docs/logic.md): the start sequence, the ring's band
// search and trim, the hand-over to the phase loop and its lock monitor (harx_seq with
// harx_freq_count), the gearbox (harx_gearbox), the PRBS checker (harx_prbs_chk) and the
// register block (harx_regs).
//
// Three clock domains, each with its own reset synchroniser (harx_reset_sync): rst_n is
// asserted asynchronously in all three at once, so every flop, and with it every output, is
// known as soon as rst_n is low, with fdiv and clk_word stopped too; each domain leaves reset on
// its own clock, two edges after rst_n rises. The gearbox's two domains are also reset while
// div_rst_n or pd_en is low (their own synchronisers, on rst_n, div_rst_n and pd_en): the
// gearbox runs only from the hand-over on, never while the band search runs the ring fast.
//   clk_ref  156.25 MHz reference: sequencer, frequency counter's window, registers.
//   fdiv     ring / 32: the counter's Gray stage, the gearbox's output, the checker.
//   clk_word ring / 16 (falling edge): the gearbox's input; (rising edge, its own reset
//            synchroniser) the sequencer's quarter pulse and its clk_ref watchdog.
// Outputs to the analog (band, pd_en, ring_en, vctl_preset, div_rst_n) and lock, cal_fail and
// reg_rdata come straight from clk_ref flops; tup and tdn from clk_ref flops gated by the
// watchdog's clk_word flop (and the quarter pulse's, when harx_seq's HALF_COUNT is 1); data and
// data_valid from fdiv flops.
module harx_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fdiv,
  input  logic        clk_word,
  input  logic [31:0] word,
  output logic [2:0]  band,
  output logic        pd_en,
  output logic        tup,
  output logic        tdn,
  output logic        ring_en,
  output logic        vctl_preset,
  output logic        div_rst_n,
  output logic        lock,
  output logic        cal_fail,
  output logic [63:0] data,
  output logic        data_valid,
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata
);

  // ---- resets ----------------------------------------------------------------------------------
  logic rst_ref_n;
  logic rst_fdiv_n;

  harx_reset_sync u_rst_ref (
    .clk       (clk_ref),
    .rst_n_in  (rst_n),
    .rst_n_out (rst_ref_n)
  );

  harx_reset_sync u_rst_fdiv (
    .clk       (fdiv),
    .rst_n_in  (rst_n),
    .rst_n_out (rst_fdiv_n)
  );

  // the sequencer's clk_word flops (the quarter pulse, the clk_ref watchdog): rising edge
  logic rst_word_n;

  harx_reset_sync u_rst_word (
    .clk       (clk_word),
    .rst_n_in  (rst_n),
    .rst_n_out (rst_word_n)
  );

  // The gearbox is reset with the dividers too (div_rst_n low, a clk_ref flop): fdiv and
  // clk_word stop then and restart in the dividers' reset state, and its alignment starts anew
  // (a synchroniser would otherwise hold a flag from before the stop for two cycles).
  // It is also held in reset until the hand-over (pd_en low): during the band search the ring
  // visits its fastest bands (clk_word up to about 620 MHz, fdiv about 310 MHz on the drawn
  // ring's extraction at ff), faster than the gearbox is timed for (its locked rate with
  // margin, flow/harx_ctrl.sdc); held in reset, it cannot take a wrong value then, data and
  // data_valid stay 0 and the checker sees no valid word. pd_en rises at HANDOVER, with the
  // ring trimmed to within 1,000 ppm, and falls (asserting this reset at once) on the clk_ref
  // edge that presets vctl for a new search, before the ring can move.
  logic gb_rst_n;
  logic rst_gb_word_n;
  logic rst_gb_fdiv_n;
  assign gb_rst_n = rst_n & div_rst_n & pd_en;

  harx_reset_sync #(.NEGEDGE(1'b1)) u_rst_gb_word (
    .clk       (clk_word),
    .rst_n_in  (gb_rst_n),
    .rst_n_out (rst_gb_word_n)
  );

  harx_reset_sync u_rst_gb_fdiv (
    .clk       (fdiv),
    .rst_n_in  (gb_rst_n),
    .rst_n_out (rst_gb_fdiv_n)
  );

  // ---- register block --------------------------------------------------------------------------
  logic        restart;
  logic        enable;
  logic [2:0]  start_band;
  logic        force_band;
  logic [2:0]  forced_band;
  logic [1:0]  loop_mode;
  logic [3:0]  seq_state;
  logic [1:0]  cal_cause;
  logic [15:0] last_n;
  logic [15:0] last_w;
  logic [15:0] trim_pulses;
  logic [7:0]  trim_counts;
  logic [7:0]  losses;
  logic        prbs_sel_fdiv;
  logic        clear_fdiv;
  logic        chk_in_sync;
  logic [31:0] chk_errors;
  logic [31:0] chk_bits;

  harx_regs u_regs (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .restart       (restart),
    .enable        (enable),
    .start_band    (start_band),
    .force_band    (force_band),
    .forced_band   (forced_band),
    .loop_mode     (loop_mode),
    .seq_state     (seq_state),
    .band          (band),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .cal_cause     (cal_cause),
    .pd_en         (pd_en),
    .vctl_preset   (vctl_preset),
    .last_n        (last_n),
    .last_w        (last_w),
    .trim_pulses   (trim_pulses),
    .trim_counts   (trim_counts),
    .losses        (losses),
    .fdiv          (fdiv),
    .rst_fdiv_n    (rst_fdiv_n),
    .prbs_sel_fdiv (prbs_sel_fdiv),
    .clear_fdiv    (clear_fdiv),
    .chk_in_sync   (chk_in_sync),
    .chk_errors    (chk_errors),
    .chk_bits      (chk_bits)
  );

  // ---- frequency counter and sequencer ---------------------------------------------------------
  logic        cnt_start;
  logic [10:0] cnt_window;
  logic        cnt_done;
  logic [15:0] cnt_value;

  harx_freq_count #(.W_BITS(11), .CNT_BITS(16)) u_count (
    .fdiv       (fdiv),
    .rst_fdiv_n (rst_fdiv_n),
    .clk        (clk_ref),
    .rst_n      (rst_ref_n),
    .start      (cnt_start),
    .window     (cnt_window),
    /* verilator lint_off PINCONNECTEMPTY */
    .busy       (),           // the sequencer follows done alone
    /* verilator lint_on PINCONNECTEMPTY */
    .done       (cnt_done),
    .count      (cnt_value)
  );

  harx_seq u_seq (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .clk_word    (clk_word),
    .rst_word_n  (rst_word_n),
    .restart     (restart),
    .enable      (enable),
    .start_band  (start_band),
    .force_band  (force_band),
    .forced_band (forced_band),
    .loop_mode   (loop_mode),
    .cnt_start   (cnt_start),
    .cnt_window  (cnt_window),
    .cnt_done    (cnt_done),
    .cnt_value   (cnt_value),
    .band        (band),
    .pd_en       (pd_en),
    .tup         (tup),
    .tdn         (tdn),
    .ring_en     (ring_en),
    .vctl_preset (vctl_preset),
    .div_rst_n   (div_rst_n),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .cal_cause   (cal_cause),
    .state       (seq_state),
    .last_n      (last_n),
    .last_w      (last_w),
    .trim_pulses (trim_pulses),
    .trim_counts (trim_counts),
    .losses      (losses)
  );

  // ---- gearbox and checker ---------------------------------------------------------------------
  harx_gearbox u_gearbox (
    .clk_word   (clk_word),
    .rst_word_n (rst_gb_word_n),
    .word       (word),
    .fdiv       (fdiv),
    .rst_fdiv_n (rst_gb_fdiv_n),
    .data       (data),
    .data_valid (data_valid)
  );

  harx_prbs_chk u_chk (
    .clk      (fdiv),
    .rst_n    (rst_fdiv_n),
    .data     (data),
    .valid    (data_valid),
    .prbs_sel (prbs_sel_fdiv),
    .clear    (clear_fdiv),
    .in_sync  (chk_in_sync),
    .errors   (chk_errors),
    .bits     (chk_bits)
  );

endmodule
