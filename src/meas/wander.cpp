// harx-meas: the recovered clock's wander against the sent bits' grid (wander).
#include <algorithm>
#include <cmath>
#include <sstream>

#include "meas.hpp"

namespace harx {
namespace meas {


// x wrapped into (-0.5, 0.5].
static double wrap(double x) { return x - std::ceil(x - 0.5); }

WanderResult clock_wander(const std::vector<double>& t, const std::vector<double>& y, double ui,
                          double t0, double from, double to, double thr) {
  if (!(ui > 0)) throw MeasError("--ui must be positive");
  const auto rise = crossings(t, y, thr, Edge::rise, from, to);
  const auto fall = crossings(t, y, thr, Edge::fall, from, to);
  const std::size_t n = rise.size() + fall.size();
  if (n < kWanderMinCrossings)
    throw MeasError(std::to_string(n) + " crossings of " + num(thr) +
                    " V in the window: the wander needs " + std::to_string(kWanderMinCrossings) +
                    " or more");
  if (rise.empty() || fall.empty())
    throw MeasError(std::string("no ") + (rise.empty() ? "rising" : "falling") +
                    " crossing in the window: no rise-fall figure");
  // Phases against the grid, and their mean on the circle.
  const double two_pi = 2 * std::acos(-1.0);
  std::vector<double> pr, pf;
  double sx = 0, sy = 0;
  for (const auto* xs : {&rise, &fall}) {
    for (double tc : *xs) {
      const double p = frac((tc - t0) / ui);
      (xs == &rise ? pr : pf).push_back(p);
      sx += std::cos(two_pi * p);
      sy += std::sin(two_pi * p);
    }
  }
  if (std::hypot(sx, sy) < 1e-6 * static_cast<double>(n))
    throw MeasError("the crossings' phases spread evenly around the unit interval: no mean phase "
                    "(a clock that slips cycles has no wander)");
  // A mean within 1e-9 UI below 1 reads 0, so that the printed figure (9 digits) stays in [0, 1).
  double centre = frac(std::atan2(sy, sx) / two_pi);
  if (centre > 1 - 1e-9) centre = 0;
  // Deviations from the mean, each wrapped into (-0.5, 0.5].
  double lo = 1, hi = -1, sum_r = 0, sum_f = 0;
  for (const auto* ps : {&pr, &pf}) {
    for (double p : *ps) {
      const double d = wrap(p - centre);
      lo = std::min(lo, d);
      hi = std::max(hi, d);
      (ps == &pr ? sum_r : sum_f) += d;
    }
  }
  if (hi - lo > 0.5)
    throw MeasError("the crossings' deviations from their mean phase span " + num(hi - lo) +
                    " UI, more than 0.5 UI: the phase is ambiguous (a clock that slips cycles has "
                    "no wander)");
  WanderResult r;
  r.wander_uipp = hi - lo;
  r.phase_ui = centre;
  r.rise_fall_ui = sum_r / pr.size() - sum_f / pf.size();
  r.crossings = static_cast<long>(n);
  return r;
}

}  // namespace meas
}  // namespace harx
