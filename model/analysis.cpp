// harx-model: figures from waveforms and records (analysis.hpp).
#include <algorithm>
#include "analysis.hpp"

#include <cmath>
#include <stdexcept>

#include "meas.hpp"

namespace harx {
namespace model {

double q_func(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

double q_inverse(double p) {
  if (!(p > 0 && p <= 0.5)) throw std::domain_error("q_inverse: p must be in (0, 0.5]");
  double lo = 0, hi = 40;
  for (int i = 0; i < 200; ++i) {
    const double m = 0.5 * (lo + hi);
    (q_func(m) > p ? lo : hi) = m;
  }
  return 0.5 * (lo + hi);
}

MarginEstimate::MarginEstimate(double rj, double threshold, double cap, double grid)
    : rj_(rj), thr_(threshold), cap_(cap), grid_(grid) {
  if (!(rj >= 0) || !(cap > 0) || !(grid > 0) || grid > cap)
    throw std::invalid_argument("MarginEstimate: rj >= 0, 0 < grid <= cap");
}

// The kept bits whose edges can matter over [lo, hi]: from the last one that started before
// lo less the step's settling (its level is the base) to the last that starts by hi.
// The kept bits whose edges can matter over [lo, hi]: from the first that started after lo
// less the step's settling (the level of the bit before it is the base) to the last that
// starts by hi less the step's delay (StepResponse::zero_until: a later edge adds 0 by hi).
void MarginEstimate::range(const Channel& ch, double lo, double hi) {
  const long a = ch.first_kept(), b = ch.pulled();
  if (b <= a) throw std::runtime_error("MarginEstimate: no bits kept");
  const double t_old = lo - ch.step().settled(), t_new = hi - ch.step().zero_until();
  if (!win_ || lo < last_lo_ || k0_ < a) {
    // A fresh window: the first kept bit that starts after t_old.
    long x = a, y = b;
    while (x < y) {
      const long m = x + (y - x) / 2;
      if (ch.det_start(m) > t_old) y = m;
      else x = m + 1;
    }
    if (x == a && x > 0)
      throw std::runtime_error("MarginEstimate: the channel no longer keeps the bits before the window");
    k0_ = ke_ = x;
    base_ = lev_ = x > 0 ? ch.sent_bit(x - 1) : ch.hold_level();
    et_.clear();
    ea_.clear();
    ek_.clear();
    h_ = 0;
    win_ = true;
  }
  last_lo_ = lo;
  // Bits that have settled by t_old join the base level.
  while (k0_ < ke_ && ch.det_start(k0_) <= t_old) {
    base_ = ch.sent_bit(k0_);
    if (h_ < ek_.size() && ek_[h_] == k0_) ++h_;
    ++k0_;
  }
  // Bits that start by t_new join the window (a later one adds 0 up to hi).
  while (ke_ < b && ch.det_start(ke_) <= t_new) {
    const double v = ch.sent_bit(ke_);
    if (v != lev_) {
      et_.push_back(ch.det_start(ke_));
      ea_.push_back(v - lev_);
      ek_.push_back(ke_);
    }
    lev_ = v;
    ++ke_;
  }
  if (ke_ >= b) throw std::runtime_error("MarginEstimate: the channel has not drawn the bits past the window");
  if (h_ > 4096) {
    et_.erase(et_.begin(), et_.begin() + static_cast<long>(h_));
    ea_.erase(ea_.begin(), ea_.begin() + static_cast<long>(h_));
    ek_.erase(ek_.begin(), ek_.begin() + static_cast<long>(h_));
    h_ = 0;
  }
}

double MarginEstimate::eval(const StepResponse& s, double t) const {
  double sum = base_ * s.s_inf();
  for (std::size_t j = h_; j < et_.size(); ++j) sum += ea_[j] * s.at(t - et_[j]);
  return s.v_low() + sum;
}

double MarginEstimate::sigma(const StepResponse& s, double t) const {
  double sl = 0, s2 = 0;
  for (std::size_t j = h_; j < et_.size(); ++j) {
    const double d = ea_[j] * s.slope(t - et_[j]);
    sl += d;
    s2 += d * d;
  }
  return std::fabs(sl) > 0 ? rj_ * std::sqrt(s2) / std::fabs(sl) : rj_;
}

double MarginEstimate::refine(const StepResponse& s, double a, double fa, double b, double fb) const {
  // Illinois: regula falsi with the stale end's value halved, to 1e-17 s or a value within
  // 1e-12 V of the threshold.
  int side = 0;
  for (int it = 0; it < 60 && b - a > 1e-17; ++it) {
    const double c = (a * fb - b * fa) / (fb - fa);
    const double fc = eval(s, c) - thr_;
    if (std::fabs(fc) < 1e-12) return c;
    if ((fc > 0) == (fb > 0)) {
      b = c;
      fb = fc;
      if (side == -1) fa *= 0.5;
      side = -1;
    } else {
      a = c;
      fa = fc;
      if (side == 1) fb *= 0.5;
      side = 1;
    }
  }
  return 0.5 * (a + b);
}

double MarginEstimate::side(const StepResponse& s, const Crossing& x, double t_s, double v_s,
                            double& sig) const {
  // g(delta): the waveform at t_s, less the threshold, with the main edge moved by delta.
  const double u = t_s - x.tau, s0 = s.at(u);
  auto g = [&](double d) { return v_s + x.a * (s.at(u - d) - s0); };
  // The main edge moves toward t_s: later for a crossing before it, earlier for one after.
  const double dir = x.t <= t_s ? 1.0 : -1.0;
  const double m0 = std::fabs(t_s - x.t);
  double a = 0, fa = v_s, b = 0, fb = v_s;
  for (double w = std::max(m0, 1e-13); w <= 2 * cap_; w *= 1.5) {
    b = dir * w;
    fb = g(b);
    if ((fb > 0) != (fa > 0)) break;
    a = b;
    fa = fb;
  }
  if ((fb > 0) == (fa > 0)) {  // the main edge alone never brings the crossing onto t_s
    sig = x.sigma;
    return sig > 0 ? q_func(m0 / sig) : 0.0;
  }
  int sd = 0;
  for (int it = 0; it < 60 && std::fabs(b - a) > 1e-17; ++it) {
    const double c = (a * fb - b * fa) / (fb - fa);
    const double fc = g(c);
    if (std::fabs(fc) < 1e-12) {
      a = b = c;
      break;
    }
    if ((fc > 0) == (fb > 0)) {
      b = c;
      fb = fc;
      if (sd == -1) fa *= 0.5;
      sd = -1;
    } else {
      a = c;
      fa = fc;
      if (sd == 1) fb *= 0.5;
      sd = 1;
    }
  }
  const double dstar = 0.5 * (a + b);
  // The slopes at t_s with the main edge at its shifted place.
  double dm = 0, r2 = 0;
  for (std::size_t j = h_; j < et_.size(); ++j) {
    if (et_[j] == x.tau) {
      dm = ea_[j] * s.slope(t_s - et_[j] - dstar);
    } else {
      const double d = ea_[j] * s.slope(t_s - et_[j]);
      r2 += d * d;
    }
  }
  if (!(std::fabs(dm) > 0)) {
    sig = x.sigma;
    return sig > 0 ? q_func(m0 / sig) : 0.0;
  }
  sig = rj_ * std::sqrt(1 + r2 / (dm * dm));
  return sig > 0 ? q_func(std::fabs(dstar) / sig) : 0.0;
}

double MarginEstimate::v0(const Channel& ch, double t) {
  range(ch, t, t);
  return eval(ch.step(), t);
}

double MarginEstimate::sigma_at(const Channel& ch, double t) {
  range(ch, t, t);
  return sigma(ch.step(), t);
}

double MarginEstimate::bit(Channel& ch, double t_s, int sent, BitMargins* out) {
  const double lo = t_s - cap_ - 2 * grid_, hi = t_s + cap_ + 2 * grid_;
  ch.pull_to(hi + 2 * kUi);
  range(ch, lo, hi);
  const StepResponse& s = ch.step();
  if (!started_ || t_g_ < lo) {
    t_g_ = t_s - cap_ - grid_;
    v_g_ = eval(s, t_g_) - thr_;
    xs_.clear();
    started_ = true;
  }
  while (t_g_ < t_s + cap_) {
    const double tn = t_g_ + grid_;
    const double vn = eval(s, tn) - thr_;
    if ((vn > 0) != (v_g_ > 0)) {
      const double tx = refine(s, t_g_, v_g_, tn, vn);
      Crossing x{tx, sigma(s, tx), 0, 0};
      double best = -1;
      for (std::size_t j = h_; j < et_.size(); ++j) {
        const double d = std::fabs(s.slope(tx - et_[j]));
        if (d > best) {
          best = d;
          x.tau = et_[j];
          x.a = ea_[j];
        }
      }
      xs_.push_back(x);
      ++found_;
    }
    t_g_ = tn;
    v_g_ = vn;
  }
  while (!xs_.empty() && xs_.front().t < t_s - cap_ - grid_) xs_.pop_front();
  BitMargins m;
  m.left = m.right = cap_;
  m.sig_left = m.sig_right = rj_;
  bool has_l = false, has_r = false;
  const Crossing *xl = nullptr, *xr = nullptr;
  for (const auto& x : xs_) {
    if (x.t <= t_s) {
      if (t_s - x.t <= cap_) {
        m.left = t_s - x.t;
        m.sig_left = x.sigma;
        has_l = true;
        xl = &x;
      }
    } else if (x.t - t_s <= cap_) {
      m.right = x.t - t_s;
      m.sig_right = x.sigma;
      has_r = true;
      xr = &x;
      break;
    }
  }
  auto q = [](double d, double sg) { return sg > 0 ? q_func(d / sg) : (d > 0 ? 0.0 : 1.0); };
  const double v_s = eval(s, t_s) - thr_;
  m.on_side = (v_s > 0) == (sent != 0);
  if (m.on_side) {
    // a side with no crossing within the cap: Q(cap / rj)
    m.p = (has_l ? side(s, *xl, t_s, v_s, m.sig_left) : q(m.left, m.sig_left)) +
          (has_r ? side(s, *xr, t_s, v_s, m.sig_right) : q(m.right, m.sig_right));
  } else if (has_l || has_r) {
    const bool use_l = has_l && (!has_r || m.left <= m.right);
    m.p = 1.0 - (use_l ? q(m.left, m.sig_left) : q(m.right, m.sig_right));
  } else {
    m.p = 1.0;
  }
  m.p = std::min(1.0, m.p);
  if (out) *out = m;
  return m.p;
}

EyeFigures pulse_eye(const StepResponse& s, int prbs, unsigned prbs_seed, double t0,
                     double hold_level, double from, double to, double grid_dt,
                     std::size_t ref_period) {
  if (!(to > from) || !(grid_dt > 0)) throw std::invalid_argument("pulse_eye: empty window");
  DataSource::Config dc;
  dc.prbs = prbs;
  dc.prbs_seed = prbs_seed;
  dc.t0 = t0;
  dc.hold_level = hold_level;
  DataSource src(dc);
  Channel ch(s, src);
  const long n = static_cast<long>(std::floor((to - from) / grid_dt + 1e-9)) + 1;
  std::vector<double> t(static_cast<std::size_t>(n) + 1), v(t.size());
  for (long i = 0; i < n; ++i) t[static_cast<std::size_t>(i)] = from + static_cast<double>(i) * grid_dt;
  t.back() = to;
  if (t[t.size() - 2] >= to) t.pop_back(), v.pop_back();
  for (std::size_t i = 0; i < t.size(); ++i) v[i] = ch.v(t[i]);
  std::vector<int> ref;
  if (ref_period > 0) {
    std::uint32_t reg = prbs_seed;
    for (std::size_t k = 0; k < ref_period; ++k) ref.push_back(prbs_step(prbs, reg));
  }
  EyeFigures e;
  try {
    const meas::EyeResult r =
        meas::eye(t, v, kUi, t0, from, to, 0.0, ref_period ? &ref : nullptr, ref_period);
    e.width_ui = r.width_ui;
    e.phase_ui = r.phase_ui;
    e.height_v = r.height_v;
    e.crossings = r.crossings;
  } catch (const meas::MeasError& err) {
    // No crossing of the threshold in the window: the eye is shut (or never opens).
    if (std::string(err.what()).find("no crossings") == std::string::npos) throw;
    e.closed = true;
  }
  return e;
}

static double wrap_half(double x) { return x - std::ceil(x - 0.5); }

WanderFigures clock_wander(const std::vector<double>& rise, const std::vector<double>& fall,
                           double ui, double t0) {
  const std::size_t n = rise.size() + fall.size();
  if (n < meas::kWanderMinCrossings)
    throw std::runtime_error(std::to_string(n) + " clock crossings: the wander needs " +
                             std::to_string(meas::kWanderMinCrossings) + " or more");
  if (rise.empty() || fall.empty())
    throw std::runtime_error("no clock crossing of one direction: no wander");
  const double two_pi = 2 * kPi;
  double sx = 0, sy = 0;
  for (const auto* xs : {&rise, &fall})
    for (double tc : *xs) {
      const double p = meas::frac((tc - t0) / ui);
      sx += std::cos(two_pi * p);
      sy += std::sin(two_pi * p);
    }
  if (std::hypot(sx, sy) < 1e-6 * static_cast<double>(n))
    throw std::runtime_error("the crossings spread evenly around the unit interval: no mean phase");
  double centre = meas::frac(std::atan2(sy, sx) / two_pi);
  if (centre > 1 - 1e-9) centre = 0;
  double lo = 1, hi = -1, sr = 0, sf = 0;
  for (const auto* xs : {&rise, &fall})
    for (double tc : *xs) {
      const double d = wrap_half(meas::frac((tc - t0) / ui) - centre);
      lo = std::min(lo, d);
      hi = std::max(hi, d);
      (xs == &rise ? sr : sf) += d;
    }
  WanderFigures w;
  w.pp_ui = hi - lo;
  w.phase_ui = centre;
  w.rise_fall_ui = sr / static_cast<double>(rise.size()) - sf / static_cast<double>(fall.size());
  w.crossings = static_cast<long>(n);
  w.slipped = w.pp_ui > 0.5;
  return w;
}

std::pair<double, double> ring_coverage(const Tuning& tu, double around) {
  std::vector<meas::TuningPoint> pts;
  for (int b = 0; b < kBands; ++b) {
    const BandCurve c(tu.bands[b]);
    const auto& tb = tu.bands[b];
    pts.push_back({static_cast<double>(b), kFineLo, c.f(kFineLo) * 1e-9});
    for (std::size_t k = 0; k < tb.vfine.size(); ++k)
      if (tb.vfine[k] > kFineLo + 1e-9 && tb.vfine[k] < kFineHi - 1e-9)
        pts.push_back({static_cast<double>(b), tb.vfine[k], tb.f_hz[k] * 1e-9});
    pts.push_back({static_cast<double>(b), kFineHi, c.f(kFineHi) * 1e-9});
  }
  // No band's range holds `around`: the span around it is empty, low = high = around, which
  // fails both coverage rows (ring_low at most 4.5 GHz, ring_high at least 5.5 GHz) instead of
  // stopping the run; the training then shows the same ring as a calibration that fails.
  bool held = false;
  for (int b = 0; b < kBands && !held; ++b) {
    double lo = 1e300, hi = -1e300;
    for (const auto& p : pts)
      if (static_cast<int>(p.band) == b) { lo = std::min(lo, p.freq_ghz); hi = std::max(hi, p.freq_ghz); }
    held = (around * 1e-9 >= lo && around * 1e-9 <= hi);
  }
  if (!held) return {around, around};
  const auto r = meas::coverage(pts, around * 1e-9);
  return {r.first * 1e9, r.second * 1e9};
}

}  // namespace model
}  // namespace harx
