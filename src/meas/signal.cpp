// harx-meas: window checks, threshold crossings and integrals of sampled waveforms.
#include <algorithm>
#include <cmath>
#include <sstream>

#include "meas.hpp"
#include "table.hpp"

namespace harx {
namespace meas {

std::string num(double x) {
  std::ostringstream s;
  s.precision(9);
  s << x;
  return s.str();
}

double frac(double x) {
  double f = x - std::floor(x);
  if (f >= 1.0) f -= 1.0;
  return f;
}

// ---- the window must lie inside the data -----------------------------------------------------
void check_window(const std::vector<double>& t, double from, double to) {
  if (t.size() < 2) throw MeasError("fewer than two samples");
  if (!(from < to)) throw MeasError("window from " + num(from) + " to " + num(to) + " is empty");
  if (from < t.front() || to > t.back())
    throw MeasError("window " + num(from) + " to " + num(to) + " s lies outside the data (" +
                    num(t.front()) + " to " + num(t.back()) + " s)");
}

// ---- threshold crossings ---------------------------------------------------------------------
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y,
                              double thr, Edge edge, double from, double to) {
  if (t.size() != y.size()) throw MeasError("column and scale differ in length");
  check_window(t, from, to);
  std::vector<double> out;
  for (std::size_t k = 0; k + 1 < t.size(); ++k) {
    if (t[k + 1] < from) continue;
    if (t[k] > to) break;
    const bool a = y[k] > thr, b = y[k + 1] > thr;
    if (a == b) continue;
    if (edge == Edge::rise && !b) continue;
    if (edge == Edge::fall && b) continue;
    const double f = (thr - y[k]) / (y[k + 1] - y[k]);
    const double tc = t[k] + f * (t[k + 1] - t[k]);
    if (tc >= from && tc <= to) out.push_back(tc);
  }
  return out;
}

// ---- integrals ---------------------------------------------------------------------------------
double integral_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                     double to) {
  if (t.size() != y.size()) throw MeasError("column and scale differ in length");
  check_window(t, from, to);
  double sum = 0;
  double tp = from, yp = harx::interp(t, y, from);
  for (std::size_t k = 0; k < t.size(); ++k) {
    if (t[k] <= from) continue;
    if (t[k] >= to) break;
    sum += 0.5 * (y[k] + yp) * (t[k] - tp);
    tp = t[k];
    yp = y[k];
  }
  const double ye = harx::interp(t, y, to);
  sum += 0.5 * (ye + yp) * (to - tp);
  return sum;
}

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to) {
  return integral_over(t, y, from, to) / (to - from);
}

// ---- clocks: frequency -----------------------------------------------------------------------
FreqResult frequency(const std::vector<double>& t, const std::vector<double>& y, double thr,
                     double from, double to) {
  auto r = crossings(t, y, thr, Edge::rise, from, to);
  if (r.size() < 2)
    throw MeasError(std::to_string(r.size()) + " rising crossings of " + num(thr) +
                    " V in the window: a frequency needs two or more");
  FreqResult f;
  f.cycles = static_cast<long>(r.size()) - 1;
  f.freq_hz = f.cycles / (r.back() - r.front());
  return f;
}

// ---- clocks: I/Q phase -------------------------------------------------------------------------
// For each edge of i (of one direction) that has a next edge of i in the window, the local period
// is the distance to that next edge, and the phase of q behind i is the delay to the first edge
// of q of the same direction at or after it, over the local period, in degrees [0, 360).
static void iq_edges(const std::vector<double>& ei, const std::vector<double>& eq,
                     std::vector<double>& phases) {
  for (std::size_t k = 0; k + 1 < ei.size(); ++k) {
    const double period = ei[k + 1] - ei[k];
    auto it = std::lower_bound(eq.begin(), eq.end(), ei[k]);
    if (it == eq.end()) break;
    const double d = *it - ei[k];
    if (d >= period) continue;  // q has no edge within this cycle of i (the window's end)
    phases.push_back(360.0 * d / period);
  }
}

IqResult iq_phase(const std::vector<double>& t, const std::vector<double>& i, double thr_i,
                  const std::vector<double>& q, double thr_q, double from, double to) {
  std::vector<double> ph;
  iq_edges(crossings(t, i, thr_i, Edge::rise, from, to), crossings(t, q, thr_q, Edge::rise, from, to),
           ph);
  iq_edges(crossings(t, i, thr_i, Edge::fall, from, to), crossings(t, q, thr_q, Edge::fall, from, to),
           ph);
  if (ph.empty())
    throw MeasError("no cycle of i in the window holds an edge of q: no I/Q phase");
  // Mean on the circle: unwrap every phase around the circular mean, then average, so that a
  // spread across 0/360 degrees does not average to the opposite side.
  double sx = 0, sy = 0;
  const double deg = std::acos(-1.0) / 180.0;
  for (double p : ph) {
    sx += std::cos(p * deg);
    sy += std::sin(p * deg);
  }
  const double centre = std::atan2(sy, sx) / deg;
  double sum = 0;
  for (double p : ph) {
    double d = std::fmod(p - centre, 360.0);
    if (d < -180) d += 360;
    if (d >= 180) d -= 360;
    sum += centre + d;
  }
  double s = sum / ph.size() - 90.0;
  s = std::fmod(s, 360.0);
  if (s <= -180) s += 360;
  if (s > 180) s -= 360;
  IqResult r;
  r.signed_deg = s;
  r.pairs = static_cast<long>(ph.size());
  return r;
}

// ---- energy: delivered power of one supply -----------------------------------------------------
double delivered_power(const std::vector<double>& t, const std::vector<double>& v,
                       const std::vector<double>& i, double from, double to) {
  if (v.size() != t.size() || i.size() != t.size()) throw MeasError("columns differ in length");
  std::vector<double> p(t.size());
  for (std::size_t k = 0; k < t.size(); ++k) p[k] = -v[k] * i[k];
  return mean_over(t, p, from, to);
}

}  // namespace meas
}  // namespace harx
