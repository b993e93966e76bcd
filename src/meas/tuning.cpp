// harx-meas: the ring's bands: the band and vfine for a frequency (pick) and the span that the
// bands cover (coverage).
#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "meas.hpp"

namespace harx {
namespace meas {

// ---- one band's curve, sorted by vfine ---------------------------------------------------------
struct Curve {
  double band = 0;
  std::vector<std::pair<double, double>> pts;  // (vfine, freq)
  double lo() const {
    double m = pts.front().second;
    for (const auto& p : pts) m = std::min(m, p.second);
    return m;
  }
  double hi() const {
    double m = pts.front().second;
    for (const auto& p : pts) m = std::max(m, p.second);
    return m;
  }
};

static std::vector<Curve> curves(const std::vector<TuningPoint>& pts, bool monotonic) {
  if (pts.empty()) throw MeasError("no tuning points");
  std::map<double, Curve> by_band;
  for (const auto& p : pts) {
    auto& c = by_band[p.band];
    c.band = p.band;
    c.pts.push_back({p.vfine, p.freq_ghz});
  }
  std::vector<Curve> out;
  for (auto& kv : by_band) {
    Curve& c = kv.second;
    std::sort(c.pts.begin(), c.pts.end());
    if (c.pts.size() < 2)
      throw MeasError("band " + num(c.band) + " has fewer than two points");
    for (std::size_t k = 1; k < c.pts.size(); ++k)
      if (!(c.pts[k].first > c.pts[k - 1].first))
        throw MeasError("band " + num(c.band) + " has two points at vfine " +
                        num(c.pts[k].first));
    if (monotonic) {
      const double s = c.pts[1].second - c.pts[0].second;
      for (std::size_t k = 1; k < c.pts.size(); ++k) {
        const double d = c.pts[k].second - c.pts[k - 1].second;
        if (!(d * s > 0))
          throw MeasError("band " + num(c.band) + "'s frequency is not strictly monotonic in "
                          "vfine near vfine " + num(c.pts[k].first));
      }
    }
    out.push_back(c);
  }
  return out;
}

// ---- pick ------------------------------------------------------------------------------------------
BandPick pick_band(const std::vector<TuningPoint>& pts, double target) {
  const auto cs = curves(pts, true);
  const Curve* best = nullptr;
  double best_margin = -1;
  for (const auto& c : cs) {
    const double lo = c.lo(), hi = c.hi();
    if (target < lo || target > hi) continue;
    const double margin = std::min(target - lo, hi - target);
    // The lower band on a tie (bands come in increasing order; 1e-9 GHz absorbs rounding).
    if (margin > best_margin + 1e-9) {
      best_margin = margin;
      best = &c;
    }
  }
  if (!best) throw MeasError("no band's range holds " + num(target) + " GHz");
  BandPick r;
  r.band = best->band;
  const auto& p = best->pts;
  for (std::size_t k = 0; k + 1 < p.size(); ++k) {
    const double f0 = p[k].second, f1 = p[k + 1].second;
    if ((target - f0) * (target - f1) <= 0) {
      const double f = (target - f0) / (f1 - f0);
      r.vfine = p[k].first + f * (p[k + 1].first - p[k].first);
      r.freq_ghz = f0 + (r.vfine - p[k].first) / (p[k + 1].first - p[k].first) * (f1 - f0);
      return r;
    }
  }
  throw MeasError("band " + num(best->band) + ": target not on a segment");  // unreachable
}

// ---- coverage ------------------------------------------------------------------------------------
std::pair<double, double> coverage(const std::vector<TuningPoint>& pts, double around) {
  const auto cs = curves(pts, false);
  std::vector<std::pair<double, double>> iv;
  for (const auto& c : cs) iv.push_back({c.lo(), c.hi()});
  std::sort(iv.begin(), iv.end());
  std::vector<std::pair<double, double>> merged;
  for (const auto& i : iv) {
    if (!merged.empty() && i.first <= merged.back().second)
      merged.back().second = std::max(merged.back().second, i.second);
    else
      merged.push_back(i);
  }
  for (const auto& m : merged)
    if (around >= m.first && around <= m.second) return m;
  throw MeasError("no band's range holds " + num(around) + " GHz");
}

}  // namespace meas
}  // namespace harx
