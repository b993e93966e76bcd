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

double bit_error_probability(double x, double h, double sigma) {
  if (sigma <= 0) return std::fabs(x) < h ? 0.0 : 1.0;
  return std::min(1.0, q_func((h - x) / sigma) + q_func((h + x) / sigma));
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
