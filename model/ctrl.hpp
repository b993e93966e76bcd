// harx-model: Ctrl, the Verilated harx_ctrl (rtl/, top harx_ctrl) with the model's view of its
// ports (docs/blocks.md, the logic's table). The model drives clk_ref (an ideal 156.25 MHz
// reference), rst_n, fdiv and clk_word (from the ring's divider), word[31:0] (the
// deserialiser) and the register bus; it reads band, pd_en, tup, tdn, ring_en, vctl_preset,
// div_rst_n, lock, cal_fail (and data, data_valid) after every evaluation.
#pragma once
#include <cstdint>
#include <memory>

#include "harx_regs.h"

namespace harx {
namespace model {

struct CtrlOutputs {
  int band = 0, pd_en = 0, tup = 0, tdn = 0, ring_en = 0, vctl_preset = 0, div_rst_n = 0;
  int lock = 0, cal_fail = 0, data_valid = 0;
  std::uint64_t data = 0;
  std::uint32_t reg_rdata = 0;
  bool operator==(const CtrlOutputs& o) const;
};

class Ctrl {
 public:
  Ctrl();
  ~Ctrl();
  Ctrl(const Ctrl&) = delete;
  Ctrl& operator=(const Ctrl&) = delete;
  void set_clk_ref(int v);
  void set_rst_n(int v);
  void set_fdiv(int v);
  void set_clk_word(int v);
  void set_word(std::uint32_t w);
  void set_bus(int addr, std::uint32_t wdata, int we);
  // Evaluates the logic with the inputs as set; returns its outputs.
  CtrlOutputs eval();
  CtrlOutputs outputs() const;
  long evals() const { return evals_; }

 private:
  struct Impl;
  std::unique_ptr<Impl> p_;
  long evals_ = 0;
};

// Register addresses and fields (docs/registers.md), from include/harx_regs.h, the header
// generated from the RTL's own package rtl/harx_regs_pkg.sv (make regs-header): the model and
// the logic bench read the map that the Verilated logic decodes, with no copy of their own.
namespace reg {
constexpr int kCtrl = HARX_CTRL_ADDR, kStatus = HARX_STATUS_ADDR, kCount = HARX_COUNT_ADDR,
              kTrim = HARX_TRIM_ADDR, kErrors = HARX_ERRORS_ADDR, kBits = HARX_BITS_ADDR,
              kId = HARX_ID_ADDR;
// The highest address of the bus (unmapped: reads 0, ignores writes).
constexpr int kLastAddr = (1 << HARX_REG_ADDR_WIDTH) - 1;
constexpr std::uint32_t kIdValue = HARX_ID_VALUE;
enum State { RESET = HARX_ST_RESET, START = HARX_ST_START, BAND = HARX_ST_BAND,
             TRIM_COARSE = HARX_ST_TRIM_COARSE, TRIM_FINE = HARX_ST_TRIM_FINE,
             HANDOVER = HARX_ST_HANDOVER, LOCKED = HARX_ST_LOCKED, CAL_FAIL = HARX_ST_CAL_FAIL,
             IDLE = HARX_ST_IDLE };
enum LoopMode { kAuto = HARX_LOOP_MODE_AUTO, kHold = HARX_LOOP_MODE_HOLD, kOpen = HARX_LOOP_MODE_OPEN };
enum CalCause { CAL_CAUSE_NONE = HARX_CAL_CAUSE_NONE, CAL_CAUSE_BAND = HARX_CAL_CAUSE_BAND,
                CAL_CAUSE_TIMEOUT = HARX_CAL_CAUSE_TIMEOUT, CAL_CAUSE_NO_COUNT = HARX_CAL_CAUSE_NO_COUNT };
// A field of a register's value: (value & mask) >> lsb.
constexpr int field(std::uint32_t v, std::uint32_t mask, unsigned lsb) {
  return static_cast<int>((v & mask) >> lsb);
}
// A value placed in a field: (value << lsb) & mask.
constexpr std::uint32_t place(int v, std::uint32_t mask, unsigned lsb) {
  return (static_cast<std::uint32_t>(v) << lsb) & mask;
}
// CTRL's value: enable, start band, forced band, PRBS select (0 PRBS7, 1 PRBS31), loop mode.
inline std::uint32_t ctrl_word(int start_band, int prbs31, int loop_mode = kAuto,
                               int enable = 1, int force = 0, int forced_band = 0,
                               int clear = 0) {
  return place(enable, HARX_CTRL_ENABLE_MASK, HARX_CTRL_ENABLE_BIT) |
         place(start_band, HARX_CTRL_START_BAND_MASK, HARX_CTRL_START_BAND_LSB) |
         place(force, HARX_CTRL_FORCE_BAND_MASK, HARX_CTRL_FORCE_BAND_BIT) |
         place(forced_band, HARX_CTRL_FORCED_BAND_MASK, HARX_CTRL_FORCED_BAND_LSB) |
         place(prbs31, HARX_CTRL_PRBS_SEL_MASK, HARX_CTRL_PRBS_SEL_BIT) |
         place(loop_mode, HARX_CTRL_LOOP_MODE_MASK, HARX_CTRL_LOOP_MODE_LSB) |
         place(clear, HARX_CTRL_CLEAR_MASK, HARX_CTRL_CLEAR_BIT);
}
inline int ctrl_clear(std::uint32_t c) { return field(c, HARX_CTRL_CLEAR_MASK, HARX_CTRL_CLEAR_BIT); }
inline int status_state(std::uint32_t s) { return field(s, HARX_STATUS_STATE_MASK, HARX_STATUS_STATE_LSB); }
inline int status_band(std::uint32_t s) { return field(s, HARX_STATUS_BAND_MASK, HARX_STATUS_BAND_LSB); }
inline int status_lock(std::uint32_t s) { return field(s, HARX_STATUS_LOCK_MASK, HARX_STATUS_LOCK_BIT); }
inline int status_cal_fail(std::uint32_t s) {
  return field(s, HARX_STATUS_CAL_FAIL_MASK, HARX_STATUS_CAL_FAIL_BIT);
}
inline int status_sync(std::uint32_t s) { return field(s, HARX_STATUS_CHK_SYNC_MASK, HARX_STATUS_CHK_SYNC_BIT); }
inline int status_pd_en(std::uint32_t s) { return field(s, HARX_STATUS_PD_EN_MASK, HARX_STATUS_PD_EN_BIT); }
inline int status_vctl_preset(std::uint32_t s) {
  return field(s, HARX_STATUS_VCTL_PRESET_MASK, HARX_STATUS_VCTL_PRESET_BIT);
}
inline int status_cal_cause(std::uint32_t s) {
  return field(s, HARX_STATUS_CAL_CAUSE_MASK, HARX_STATUS_CAL_CAUSE_LSB);
}
inline int count_n(std::uint32_t c) { return field(c, HARX_COUNT_N_MASK, HARX_COUNT_N_LSB); }
inline int count_w(std::uint32_t c) { return field(c, HARX_COUNT_W_MASK, HARX_COUNT_W_LSB); }
inline int trim_pulses(std::uint32_t t) { return field(t, HARX_TRIM_PULSES_MASK, HARX_TRIM_PULSES_LSB); }
inline int trim_counts(std::uint32_t t) { return field(t, HARX_TRIM_COUNTS_MASK, HARX_TRIM_COUNTS_LSB); }
inline int trim_losses(std::uint32_t t) { return field(t, HARX_TRIM_LOSSES_MASK, HARX_TRIM_LOSSES_LSB); }
}  // namespace reg

}  // namespace model
}  // namespace harx
