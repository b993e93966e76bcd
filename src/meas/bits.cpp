// harx-meas: bit streams against a reference (compare) and the folded eye (eye).
#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "meas.hpp"
#include "table.hpp"

namespace harx {
namespace meas {

// ---- compare: the phase with the fewest errors -------------------------------------------------
static long count_errors(const std::vector<int>& ref, std::size_t period,
                         const std::vector<std::vector<int>>& samples, std::size_t stride,
                         std::size_t phase, long stop_above) {
  long errors = 0;
  for (std::size_t k = 0; k < samples.size(); ++k) {
    const std::size_t nc = samples[k].size();
    for (std::size_t c = 0; c < nc; ++c) {
      const std::size_t idx = (stride * (nc * k + c) + phase) % period;
      if (samples[k][c] != ref[idx]) ++errors;
    }
    if (errors > stop_above) return errors;  // already worse than the best phase
  }
  return errors;
}

CompareResult compare_streams(const std::vector<int>& ref, std::size_t period,
                              const std::vector<std::vector<int>>& samples, std::size_t stride,
                              long fixed_phase) {
  if (ref.empty()) throw MeasError("empty reference");
  if (period < 1 || period > ref.size())
    throw MeasError("period " + std::to_string(period) + " is not within the reference's " +
                    std::to_string(ref.size()) + " bits");
  if (stride < 1) throw MeasError("stride must be 1 or more");
  if (samples.empty()) throw MeasError("no samples");
  CompareResult r;
  for (const auto& row : samples) r.bits += static_cast<long>(row.size());
  if (r.bits == 0) throw MeasError("no samples");
  if (fixed_phase >= 0) {
    if (static_cast<std::size_t>(fixed_phase) >= period)
      throw MeasError("phase must be below the period");
    r.phase = fixed_phase;
    r.errors = count_errors(ref, period, samples, stride, static_cast<std::size_t>(fixed_phase),
                            std::numeric_limits<long>::max());
    return r;
  }
  r.errors = std::numeric_limits<long>::max();
  for (std::size_t p = 0; p < period; ++p) {
    const long e = count_errors(ref, period, samples, stride, p, r.errors);
    if (e < r.errors) {
      r.errors = e;
      r.phase = static_cast<long>(p);
    }
  }
  return r;
}

// ---- eye: crossings folded on the unit interval --------------------------------------------------

EyeResult eye(const std::vector<double>& t, const std::vector<double>& y, double ui, double t0,
              double from, double to, double thr, const std::vector<int>* ref,
              std::size_t period) {
  if (!(ui > 0)) throw MeasError("--ui must be positive");
  auto xs = crossings(t, y, thr, Edge::any, from, to);
  if (xs.empty()) throw MeasError("no crossings of the threshold in the window: no eye");
  std::vector<double> ph;
  for (double tc : xs) ph.push_back(frac((tc - t0) / ui));
  std::sort(ph.begin(), ph.end());
  // The largest gap on the unit circle, the wrap from the last phase to the first included.
  double gap = ph.front() + 1.0 - ph.back(), start = ph.back();
  for (std::size_t k = 0; k + 1 < ph.size(); ++k) {
    const double g = ph[k + 1] - ph[k];
    if (g > gap) {
      gap = g;
      start = ph[k];
    }
  }
  EyeResult r;
  r.width_ui = gap;
  r.phase_ui = frac(start + 0.5 * gap);
  r.crossings = static_cast<long>(xs.size());
  // One sample a unit interval at the middle of the gap.
  std::vector<double> v;
  const long m0 = static_cast<long>(std::ceil((from - t0) / ui - r.phase_ui));
  const long m1 = static_cast<long>(std::floor((to - t0) / ui - r.phase_ui));
  for (long m = m0; m <= m1; ++m) {
    const double ts = t0 + (m + r.phase_ui) * ui;
    if (ts < from || ts > to) continue;
    v.push_back(harx::interp(t, y, ts));
  }
  if (v.empty()) throw MeasError("no unit interval of the window holds the eye's middle");
  r.samples = static_cast<long>(v.size());
  std::vector<int> cls(v.size());
  for (std::size_t j = 0; j < v.size(); ++j) cls[j] = v[j] > thr ? 1 : 0;
  if (ref) {
    // Classify by the reference bits, aligned by the phase with the fewest decision errors.
    std::vector<std::vector<int>> rows;
    for (int c : cls) rows.push_back({c});
    const auto cr = compare_streams(*ref, period ? period : ref->size(), rows, 1);
    const std::size_t per = period ? period : ref->size();
    for (std::size_t j = 0; j < v.size(); ++j) cls[j] = (*ref)[(j + cr.phase) % per];
    r.ref_errors = cr.errors;
  }
  double lo1 = std::numeric_limits<double>::infinity();
  double hi0 = -std::numeric_limits<double>::infinity();
  for (std::size_t j = 0; j < v.size(); ++j) {
    if (cls[j])
      lo1 = std::min(lo1, v[j]);
    else
      hi0 = std::max(hi0, v[j]);
  }
  if (!std::isfinite(lo1) || !std::isfinite(hi0))
    throw MeasError(std::string("the eye's middle holds no samples ") +
                    (std::isfinite(lo1) ? "of 0" : "of 1") + ": no height");
  r.height_v = lo1 - hi0;
  return r;
}

}  // namespace meas
}  // namespace harx
