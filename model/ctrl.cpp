// harx-model: the Verilated harx_ctrl behind Ctrl.
#include "ctrl.hpp"

#include "Vharx_ctrl.h"
#include "verilated.h"

namespace harx {
namespace model {

bool CtrlOutputs::operator==(const CtrlOutputs& o) const {
  return band == o.band && pd_en == o.pd_en && tup == o.tup && tdn == o.tdn &&
         ring_en == o.ring_en && vctl_preset == o.vctl_preset && div_rst_n == o.div_rst_n &&
         lock == o.lock && cal_fail == o.cal_fail && data_valid == o.data_valid &&
         data == o.data && reg_rdata == o.reg_rdata;
}

struct Ctrl::Impl {
  VerilatedContext ctx;
  Vharx_ctrl top;
  Impl() : top(&ctx, "harx_ctrl") {}
};

Ctrl::Ctrl() : p_(std::make_unique<Impl>()) {
  auto& t = p_->top;
  t.clk_ref = 0;
  t.rst_n = 0;
  t.fdiv = 0;
  t.clk_word = 0;
  t.word = 0;
  t.reg_addr = 0;
  t.reg_wdata = 0;
  t.reg_we = 0;
  t.eval();
}

Ctrl::~Ctrl() { p_->top.final(); }

void Ctrl::set_clk_ref(int v) { p_->top.clk_ref = v & 1; }
void Ctrl::set_rst_n(int v) { p_->top.rst_n = v & 1; }
void Ctrl::set_fdiv(int v) { p_->top.fdiv = v & 1; }
void Ctrl::set_clk_word(int v) { p_->top.clk_word = v & 1; }
void Ctrl::set_word(std::uint32_t w) { p_->top.word = w; }
void Ctrl::set_bus(int addr, std::uint32_t wdata, int we) {
  p_->top.reg_addr = static_cast<unsigned>(addr) & ((1u << HARX_REG_ADDR_WIDTH) - 1u);
  p_->top.reg_wdata = wdata;
  p_->top.reg_we = we & 1;
}

CtrlOutputs Ctrl::eval() {
  p_->top.eval();
  ++evals_;
  return outputs();
}

CtrlOutputs Ctrl::outputs() const {
  const auto& t = p_->top;
  CtrlOutputs o;
  o.band = t.band & 7;
  o.pd_en = t.pd_en & 1;
  o.tup = t.tup & 1;
  o.tdn = t.tdn & 1;
  o.ring_en = t.ring_en & 1;
  o.vctl_preset = t.vctl_preset & 1;
  o.div_rst_n = t.div_rst_n & 1;
  o.lock = t.lock & 1;
  o.cal_fail = t.cal_fail & 1;
  o.data_valid = t.data_valid & 1;
  o.data = t.data;
  o.reg_rdata = t.reg_rdata;
  return o;
}

}  // namespace model
}  // namespace harx
