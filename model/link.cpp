// harx-model: the event loop of Link (link.hpp).
#include "link.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace harx {
namespace model {

namespace {
constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kHalfRef = 0.5 * kRefPeriod;
}  // namespace

Link::Link(const Blocks& b, const LinkConfig& c) : c_(c) {
  LoopFilterFigures lf = b.lf;
  if (c.r1 > 0) lf.r1 = c.r1;
  if (c.c1 > 0) lf.c1 = c.c1;
  step_ = std::make_unique<StepResponse>(b.pulse);
  src_ = std::make_unique<DataSource>(c.data);
  ch_ = std::make_unique<Channel>(*step_, *src_);
  smp_ = std::make_unique<Sampler>(*ch_, c.threshold);
  cp_ = std::make_unique<ChargePump>(b.cp, b.cp_vctl, lf, b.pd.delay);
  if (c.icp > 0) cp_->set_icp(c.icp, c.icp);
  lf_ = std::make_unique<LoopFilter>(lf, b.cp.preset_v, b.cp.preset_ohm);
  Ring::Config rc = c.ring;
  rc.iq_error_deg = b.iq.error_deg;
  rc.duty_i = b.iq.duty_i;
  rc.duty_q = b.iq.duty_q;
  ring_ = std::make_unique<Ring>(b.tuning, rc);
  if (c.with_ctrl) {
    ctrl_ = std::make_unique<Ctrl>();
    apply(ctrl_->eval());
  }
}

Link::~Link() = default;

// ---- time ---------------------------------------------------------------------------------------------
void Link::advance_to(double t1) {
  const double h = t1 - t_;
  if (h <= 0) return;
  if (ring_->running()) {
    const double vm = lf_->peek_vctl(0.5 * h);
    ring_->advance(h, ring_->freq(t_ + 0.5 * h, vm));
  }
  lf_->advance(h);
  t_ = t1;
}

double Link::next_ring_time() const {
  if (!ring_->running()) return kInf;
  const double dphi = ring_->to_next();
  const double f0 = ring_->freq(t_, lf_->vctl());
  if (!(f0 > 0)) return kInf;
  // h from f now, then once more from f at the step's middle (the midpoint rule that
  // advance_to integrates with).
  const double h0 = std::max(0.0, dphi) / f0;
  const double fm = ring_->freq(t_ + 0.5 * h0, lf_->peek_vctl(0.5 * h0));
  if (!(fm > 0)) return kInf;
  return t_ + std::max(0.0, dphi) / fm;
}

void Link::run_to(double tend) {
  for (;;) {
    const double tc = cp_->next_change();
    const double tr = next_ring_time();
    const double tf = ctrl_ ? static_cast<double>(ref_edges_ + 1) * kHalfRef : kInf;
    const double tn = std::min(tc, std::min(tr, tf));
    if (tn > tend) break;
    if (tc <= tn) {
      advance_to(tc);
      cp_->apply_next();
      input_changed();
    } else if (tr <= tn) {
      ring_event(tr);
    } else {
      ref_edge(tf);
    }
  }
  advance_to(tend);
}

// ---- the ring's quarters ---------------------------------------------------------------------------------
void Link::ring_event(double t) {
  advance_to(t);
  input_changed();  // the pump's current at the present vctl
  const double f = ring_->freq(t, lf_->vctl());
  const int q = ring_->quarter_reached(f);
  switch (q) {
    case 0: {  // I rising: S0, the divider
      const int d = smp_->decide(t);
      pd_.i_rise(d);
      des_.bit(d);
      if (on_data) on_data({t, d, 1});
      div_.i_rise();
      clocks_changed();
      break;
    }
    case 1:  // Q rising: the edge sample
      pd_.q_rise(smp_->decide(t));
      break;
    case 2: {  // I falling: S1, and the PD's outputs for this clock period
      const int d = smp_->decide(t);
      const AlexanderPD::Out o = pd_.i_fall(d);
      cp_->pd_output(t, o.up, o.dn);
      des_.bit(d);
      if (on_data) on_data({t, d, 0});
      break;
    }
    default:  // Q falling: nothing samples on it
      break;
  }
  if (on_edge) on_edge(t, q);
}

void Link::clocks_changed() {
  if (!ctrl_) return;
  const int cw = div_.clk_word(), fd = div_.fdiv();
  if (cw != clk_word_) {
    clk_word_ = cw;
    ctrl_->set_clk_word(cw);
    apply(ctrl_->eval());
    // The 1:4 stages' word changes just after ck4 (clk_word) rises; the logic reads it at the
    // falling edge, half a word period later.
    std::uint32_t w;
    if (cw && des_.word_ready(w)) ctrl_->set_word(w);
  }
  if (fd != fdiv_) {  // fdiv follows clk_word through one more divider stage
    fdiv_ = fd;
    ctrl_->set_fdiv(fd);
    apply(ctrl_->eval());
  }
}

// ---- clk_ref and the register bus -----------------------------------------------------------------------
void Link::ref_edge(double t) {
  advance_to(t);
  ++ref_edges_;
  const int rising = (ref_edges_ % 2) == 0;
  if (!rising) {
    // Falling edge: the bus's next cycle, and the reset's release.
    if (bus_busy_) {
      bus_result_ = ctrl_->outputs().reg_rdata;
      bus_done_id_ = bus_cur_.id;
      bus_busy_ = false;
    }
    if (!bus_q_.empty()) {
      bus_cur_ = bus_q_.front();
      bus_q_.pop_front();
      bus_busy_ = true;
      ctrl_->set_bus(bus_cur_.addr, bus_cur_.wdata, bus_cur_.we);
    } else {
      ctrl_->set_bus(reg::kStatus, 0, 0);
    }
    if (!rst_n_ && t >= t_rst_release_) {
      rst_n_ = 1;
      t_rst_done_ = t;
      ctrl_->set_rst_n(1);
    }
  }
  ctrl_->set_clk_ref(rising);
  apply(ctrl_->eval());
}

void Link::write(int addr, std::uint32_t value) {
  if (!ctrl_) throw std::logic_error("Link::write without the logic");
  bus_q_.push_back({addr, value, 1, bus_next_id_++});
}

std::uint32_t Link::read(int addr) {
  if (!ctrl_) throw std::logic_error("Link::read without the logic");
  const long id = bus_next_id_++;
  bus_q_.push_back({addr, 0, 0, id});
  while (bus_done_id_ < id) run_to(t_ + kRefPeriod);
  return bus_result_;
}

// ---- the logic's outputs drive the model -------------------------------------------------------------------
void Link::apply(const CtrlOutputs& o) {
  const CtrlOutputs p = out_;
  const bool first = first_apply_;
  first_apply_ = false;
  out_ = o;
  if (first || o.band != p.band) ring_->set_band(o.band);
  if (first || o.ring_en != p.ring_en) ring_->enable(o.ring_en);
  if (first || o.vctl_preset != p.vctl_preset) lf_->set_preset(o.vctl_preset);
  if (first || o.div_rst_n != p.div_rst_n) div_.set_reset(!o.div_rst_n);
  if (first || o.pd_en != p.pd_en || o.tup != p.tup || o.tdn != p.tdn) {
    cp_->set_pd_en(o.pd_en);
    cp_->set_trim(o.tup, o.tdn);
    if (o.pd_en && !p.pd_en && !first)
      handovers_.push_back({t_, ring_->freq(t_, lf_->vctl()), lf_->vctl(), o.band});
  }
  if (!first && o.lock != p.lock) (o.lock ? lock_rises_ : lock_falls_).push_back(t_);
  if (o.cal_fail && !p.cal_fail && t_cal_fail_ < 0) t_cal_fail_ = t_;
  input_changed();
}

// ---- held controls -----------------------------------------------------------------------------------------
void Link::set_band(int b) { ring_->set_band(b); }
void Link::set_pd_en(int v) {
  cp_->set_pd_en(v);
  input_changed();
}
void Link::set_preset(int v) { lf_->set_preset(v); }
void Link::set_ring_en(int v) { ring_->enable(v); }

}  // namespace model
}  // namespace harx
