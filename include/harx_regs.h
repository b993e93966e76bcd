/* harx_regs.h: the register map of harx_ctrl, the constants of the SystemVerilog package
 * harx_regs_pkg.
 *
 * GENERATED FILE, do not edit: written by tools/gen_regs_header.py (make regs-header)
 * from rtl/harx_regs_pkg.sv.
 * Every HARX_NAME is the package's NAME; HARX_NAME_MASK is derived from a field's NAME_LSB
 * and NAME_WIDTH, or NAME_BIT. The register map is documented in docs/registers.md.
 * Macros only: the same header serves C and C++. */
#ifndef HARX_REGS_H
#define HARX_REGS_H

/* ---- the bus --------------------------------------------------------------------------------- */
#define HARX_REG_ADDR_WIDTH 6u
#define HARX_REG_DATA_WIDTH 32u

/* ---- CTRL (0x00, rw) ------------------------------------------------------------------------- */
#define HARX_CTRL_ADDR 0x00u
#define HARX_CTRL_ENABLE_BIT 0u
#define HARX_CTRL_ENABLE_MASK 0x00000001u
#define HARX_CTRL_ENABLE_RESET 1u
#define HARX_CTRL_START_BAND_LSB 1u
#define HARX_CTRL_START_BAND_WIDTH 3u
#define HARX_CTRL_START_BAND_MASK 0x0000000eu
#define HARX_CTRL_START_BAND_RESET 3u
#define HARX_CTRL_FORCE_BAND_BIT 4u
#define HARX_CTRL_FORCE_BAND_MASK 0x00000010u
#define HARX_CTRL_FORCE_BAND_RESET 0u
#define HARX_CTRL_FORCED_BAND_LSB 5u
#define HARX_CTRL_FORCED_BAND_WIDTH 3u
#define HARX_CTRL_FORCED_BAND_MASK 0x000000e0u
#define HARX_CTRL_FORCED_BAND_RESET 0u
#define HARX_CTRL_PRBS_SEL_BIT 8u
#define HARX_CTRL_PRBS_SEL_MASK 0x00000100u
#define HARX_CTRL_PRBS_SEL_RESET 0u
#define HARX_CTRL_LOOP_MODE_LSB 9u
#define HARX_CTRL_LOOP_MODE_WIDTH 2u
#define HARX_CTRL_LOOP_MODE_MASK 0x00000600u
#define HARX_CTRL_LOOP_MODE_RESET 0u
#define HARX_CTRL_CLEAR_BIT 11u
#define HARX_CTRL_CLEAR_MASK 0x00000800u
/* The whole register after reset: enable 1, start_band 3, everything else 0. */
#define HARX_CTRL_RESET 0x07u
/* The stored bits (10:0); clear (bit 11) is a strobe and reads 0. */
#define HARX_CTRL_STORED_MASK 0x000007ffu

/* CTRL.prbs_sel values */
#define HARX_PRBS_SEL_PRBS7 0u
#define HARX_PRBS_SEL_PRBS31 1u

/* CTRL.loop_mode values (3 is reserved and behaves as LOOP_MODE_AUTO) */
#define HARX_LOOP_MODE_AUTO 0u
#define HARX_LOOP_MODE_HOLD 1u
#define HARX_LOOP_MODE_OPEN 2u

/* ---- STATUS (0x01, ro) ----------------------------------------------------------------------- */
#define HARX_STATUS_ADDR 0x01u
#define HARX_STATUS_STATE_LSB 0u
#define HARX_STATUS_STATE_WIDTH 4u
#define HARX_STATUS_STATE_MASK 0x0000000fu
#define HARX_STATUS_BAND_LSB 4u
#define HARX_STATUS_BAND_WIDTH 3u
#define HARX_STATUS_BAND_MASK 0x00000070u
#define HARX_STATUS_LOCK_BIT 7u
#define HARX_STATUS_LOCK_MASK 0x00000080u
#define HARX_STATUS_CAL_FAIL_BIT 8u
#define HARX_STATUS_CAL_FAIL_MASK 0x00000100u
#define HARX_STATUS_CHK_SYNC_BIT 9u
#define HARX_STATUS_CHK_SYNC_MASK 0x00000200u
#define HARX_STATUS_PD_EN_BIT 10u
#define HARX_STATUS_PD_EN_MASK 0x00000400u
#define HARX_STATUS_VCTL_PRESET_BIT 11u
#define HARX_STATUS_VCTL_PRESET_MASK 0x00000800u
#define HARX_STATUS_CAL_CAUSE_LSB 12u
#define HARX_STATUS_CAL_CAUSE_WIDTH 2u
#define HARX_STATUS_CAL_CAUSE_MASK 0x00003000u

/* STATUS.cal_cause values: the cause of the last CAL_FAIL, kept until a lock or a reset */
/* (a restart keeps it) */
#define HARX_CAL_CAUSE_NONE 0u
#define HARX_CAL_CAUSE_BAND 1u
#define HARX_CAL_CAUSE_TIMEOUT 2u
#define HARX_CAL_CAUSE_NO_COUNT 3u

/* ---- COUNT (0x02, ro) ------------------------------------------------------------------------ */
#define HARX_COUNT_ADDR 0x02u
#define HARX_COUNT_N_LSB 0u
#define HARX_COUNT_N_WIDTH 16u
#define HARX_COUNT_N_MASK 0x0000ffffu
#define HARX_COUNT_W_LSB 16u
#define HARX_COUNT_W_WIDTH 16u
#define HARX_COUNT_W_MASK 0xffff0000u

/* ---- TRIM (0x03, ro) ------------------------------------------------------------------------- */
#define HARX_TRIM_ADDR 0x03u
#define HARX_TRIM_PULSES_LSB 0u
#define HARX_TRIM_PULSES_WIDTH 16u
#define HARX_TRIM_PULSES_MASK 0x0000ffffu
#define HARX_TRIM_COUNTS_LSB 16u
#define HARX_TRIM_COUNTS_WIDTH 8u
#define HARX_TRIM_COUNTS_MASK 0x00ff0000u
#define HARX_TRIM_LOSSES_LSB 24u
#define HARX_TRIM_LOSSES_WIDTH 8u
#define HARX_TRIM_LOSSES_MASK 0xff000000u

/* ---- ERRORS (0x04, ro), BITS (0x05, ro) ------------------------------------------------------ */
#define HARX_ERRORS_ADDR 0x04u
#define HARX_ERRORS_WIDTH 32u
#define HARX_BITS_ADDR 0x05u
#define HARX_BITS_WIDTH 32u

/* ---- ID (0x06, ro) --------------------------------------------------------------------------- */
#define HARX_ID_ADDR 0x06u
#define HARX_ID_VALUE 0x48525801u

/* ---- the sequencer's states (STATUS.state) --------------------------------------------------- */
#define HARX_STATE_WIDTH 4u
#define HARX_ST_RESET 0u
#define HARX_ST_START 1u
#define HARX_ST_BAND 2u
#define HARX_ST_TRIM_COARSE 3u
#define HARX_ST_TRIM_FINE 4u
#define HARX_ST_HANDOVER 5u
#define HARX_ST_LOCKED 6u
#define HARX_ST_CAL_FAIL 7u
#define HARX_ST_IDLE 8u

#endif /* HARX_REGS_H */
