// harx-meas: the PRBS7 sequence, its PWL driver include, and bit files.
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "meas.hpp"

namespace harx {
namespace meas {

// ---- PRBS7: x^7 + x^6 + 1 ----------------------------------------------------------------------
std::vector<int> prbs7(int seed, std::size_t n) {
  if (seed < 1 || seed > 127) throw MeasError("PRBS7 seed must be 1..127 (0 locks the LFSR)");
  unsigned s = static_cast<unsigned>(seed);
  std::vector<int> out;
  out.reserve(n);
  for (std::size_t k = 0; k < n; ++k) {
    const unsigned b = ((s >> 6) ^ (s >> 5)) & 1u;
    s = ((s << 1) | b) & 0x7fu;
    out.push_back(static_cast<int>(b));
  }
  return out;
}

// ---- the PWL edge (a ramp; a raised cosine for more segments) --------------------------------------------------------------
// Point i of kEdgeSegments + 1 sits at the fraction i/n of the edge's duration with the level
// (1 - cos(pi i/n))/2. The 20% point of that polyline (80% by symmetry) fixes its 20-80% time.
static double edge_level(int i) {
  return 0.5 * (1.0 - std::cos(std::acos(-1.0) * i / kEdgeSegments));
}

double edge_20_80_fraction() {
  for (int i = 0; i < kEdgeSegments; ++i) {
    const double a = edge_level(i), b = edge_level(i + 1);
    if (a <= 0.2 && b > 0.2) {
      const double s20 = (i + (0.2 - a) / (b - a)) / kEdgeSegments;
      return 1.0 - 2.0 * s20;
    }
  }
  throw MeasError("edge shape has no 20% point");
}

static std::string fmt(double x) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.12g", x);
  return buf;
}

// One PWL source as point pairs; edges of duration te centred on the bit boundaries.
struct Pwl {
  std::vector<std::pair<double, double>> pts;
  void add(double t, double v) {
    if (!pts.empty()) {
      const double tl = pts.back().first;
      if (t < tl - 1e-18) throw MeasError("PWL time goes back (edges overlap)");
      if (t <= tl + 1e-18) {
        if (std::fabs(v - pts.back().second) > 1e-12)
          throw MeasError("PWL holds two levels at one time (edges overlap)");
        return;
      }
    }
    pts.push_back({t, v});
  }
  void edge(double tb, double te, double a, double b) {
    for (int i = 0; i <= kEdgeSegments; ++i)
      add(tb - 0.5 * te + te * i / kEdgeSegments, a + (b - a) * edge_level(i));
  }
};

static std::string source_text(const std::string& name, const std::string& node, const Pwl& p) {
  std::ostringstream s;
  s << name << " " << node << " 0 PWL(\n";
  for (std::size_t k = 0; k < p.pts.size(); k += 4) {
    s << "+";
    for (std::size_t j = k; j < p.pts.size() && j < k + 4; ++j)
      s << " " << fmt(p.pts[j].first) << " " << fmt(p.pts[j].second);
    s << "\n";
  }
  s << "+ )\n";
  return s.str();
}

std::string prbs_pwl_include(const std::vector<int>& bits, const PwlSpec& sp,
                             const std::string& comment) {
  if (bits.empty()) throw MeasError("no bits");
  if (!(sp.ui > 0)) throw MeasError("--ui must be positive");
  if (!(sp.rise > 0)) throw MeasError("--rise must be positive");
  if (!(sp.vod > 0)) throw MeasError("--vod must be positive");
  if (sp.t0 < 0) throw MeasError("--t0 must not be negative");
  const double te = sp.rise / edge_20_80_fraction();  // the edge's whole duration
  if (te > sp.ui)
    throw MeasError("an edge of 20-80% time " + fmt(sp.rise) + " s lasts " + fmt(te) +
                    " s, longer than the unit interval: at most " +
                    fmt(sp.ui * edge_20_80_fraction()) + " s");
  // Differential open-circuit level d (p - n) of each bit: +/- vod/2.
  auto level = [&](int b) { return b ? 0.5 * sp.vod : -0.5 * sp.vod; };
  const double hold = sp.has_hold ? sp.hold : level(bits[0]);
  Pwl p, n;
  auto add_both = [&](double t, double d) {
    p.add(t, sp.vcm + 0.5 * d);
    n.add(t, sp.vcm - 0.5 * d);
  };
  auto edge_both = [&](double tb, double d0, double d1) {
    p.edge(tb, te, sp.vcm + 0.5 * d0, sp.vcm + 0.5 * d1);
    n.edge(tb, te, sp.vcm - 0.5 * d0, sp.vcm - 0.5 * d1);
  };
  add_both(0.0, hold);
  double d = hold;
  for (std::size_t k = 0; k < bits.size(); ++k) {
    const double dk = level(bits[k]);
    if (dk != d) {
      const double tb = sp.t0 + k * sp.ui;
      if (tb - 0.5 * te < 0)
        throw MeasError("the edge at t0 starts before time 0: t0 must be at least " +
                        fmt(0.5 * te) + " s when --hold differs from the first bit");
      edge_both(tb, d, dk);
      d = dk;
    }
  }
  add_both(sp.t0 + bits.size() * sp.ui, d);
  std::ostringstream s;
  s << comment << source_text("Vdrv_p", "drv_p", p) << source_text("Vdrv_n", "drv_n", n);
  return s.str();
}

// ---- bit files -----------------------------------------------------------------------------------
std::vector<int> read_bits(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw MeasError("cannot open " + path);
  std::vector<int> bits;
  char c;
  while (in.get(c)) {
    if (c == '0' || c == '1')
      bits.push_back(c - '0');
    else if (!std::isspace(static_cast<unsigned char>(c)))
      throw MeasError(path + ": not a bit: '" + std::string(1, c) + "'");
  }
  if (bits.empty()) throw MeasError(path + ": no bits");
  return bits;
}

}  // namespace meas
}  // namespace harx
