// harx-model: Ctrl, the Verilated harx_ctrl (rtl/, top harx_ctrl) with the model's view of its
// ports (docs/blocks.md, the logic's table). The model drives clk_ref (an ideal 156.25 MHz
// reference), rst_n, fdiv and clk_word (from the ring's divider), word[31:0] (the
// deserialiser) and the register bus; it reads band, pd_en, tup, tdn, ring_en, vctl_preset,
// div_rst_n, lock, cal_fail (and data, data_valid) after every evaluation.
#pragma once
#include <cstdint>
#include <memory>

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

// Register addresses and fields (docs/registers.md).
namespace reg {
constexpr int kCtrl = 0x00, kStatus = 0x01, kCount = 0x02, kTrim = 0x03, kErrors = 0x04,
              kBits = 0x05, kId = 0x06;
constexpr std::uint32_t kIdValue = 0x48525801;
enum State { RESET = 0, START = 1, BAND = 2, TRIM_COARSE = 3, TRIM_FINE = 4, HANDOVER = 5,
             LOCKED = 6, CAL_FAIL = 7, IDLE = 8 };
enum LoopMode { kAuto = 0, kHold = 1, kOpen = 2 };
// CTRL's value: enable, start band, forced band, PRBS select (0 PRBS7, 1 PRBS31), loop mode.
inline std::uint32_t ctrl_word(int start_band, int prbs31, int loop_mode = kAuto,
                               int enable = 1, int force = 0, int forced_band = 0,
                               int clear = 0) {
  return static_cast<std::uint32_t>((enable & 1) | ((start_band & 7) << 1) | ((force & 1) << 4) |
                                    ((forced_band & 7) << 5) | ((prbs31 & 1) << 8) |
                                    ((loop_mode & 3) << 9) | ((clear & 1) << 11));
}
inline int status_state(std::uint32_t s) { return static_cast<int>(s & 0xf); }
inline int status_band(std::uint32_t s) { return static_cast<int>((s >> 4) & 7); }
inline int status_lock(std::uint32_t s) { return static_cast<int>((s >> 7) & 1); }
inline int status_cal_fail(std::uint32_t s) { return static_cast<int>((s >> 8) & 1); }
inline int status_sync(std::uint32_t s) { return static_cast<int>((s >> 9) & 1); }
inline int count_n(std::uint32_t c) { return static_cast<int>(c & 0xffff); }
inline int count_w(std::uint32_t c) { return static_cast<int>(c >> 16); }
}  // namespace reg

}  // namespace model
}  // namespace harx
