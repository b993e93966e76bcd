// harx-model: reading the block-run files (blocks.hpp says what is checked).
#include "blocks.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <algorithm>
#include <tuple>

#include "table.hpp"

namespace harx {
namespace model {

namespace {

std::string num(double x) {
  std::ostringstream s;
  s.precision(9);
  s << x;
  return s.str();
}

bool parse_number(const std::string& w, double& out) {
  if (w.empty()) return false;
  const char* b = w.c_str();
  char* end = nullptr;
  errno = 0;
  out = std::strtod(b, &end);
  return errno == 0 && end == b + w.size() && std::isfinite(out);
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

void require(bool ok, const std::string& path, const std::string& what) {
  if (!ok) throw BlockError(path + ": " + what);
}

harx::Table table(const std::string& path, bool increasing) {
  try {
    return harx::read_table(path, increasing);
  } catch (const harx::TableError& e) {
    const std::string m = e.what();
    throw BlockError(m.find(path) == std::string::npos ? path + ": " + m : m);
  }
}

const std::vector<double>& column(const harx::Table& t, const std::string& path,
                                  const std::string& name) {
  if (!t.has(name)) throw BlockError(path + ": no column '" + name + "'");
  return t.col(name);
}

}  // namespace

// ---- key files -----------------------------------------------------------------------------------
KeyFile KeyFile::read(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw BlockError("cannot open " + path);
  KeyFile k;
  k.path_ = path;
  std::string line;
  int lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    line = trim(line);
    if (line.empty()) continue;
    const std::string where = path + ":" + std::to_string(lineno) + ": ";
    const auto eq = line.find('=');
    if (eq == std::string::npos) throw BlockError(where + "not `name = number`: '" + line + "'");
    const std::string name = trim(line.substr(0, eq));
    const std::string word = trim(line.substr(eq + 1));
    if (name.empty() || name.find_first_of(" \t") != std::string::npos)
      throw BlockError(where + "not a key name: '" + name + "'");
    double v;
    if (!parse_number(word, v)) throw BlockError(where + "not a finite number: '" + word + "'");
    if (k.vals_.count(name)) throw BlockError(where + "key '" + name + "' given twice");
    k.vals_[name] = v;
  }
  if (k.vals_.empty()) throw BlockError(path + ": no keys");
  return k;
}

double KeyFile::get(const std::string& key) const {
  auto it = vals_.find(key);
  if (it == vals_.end()) throw BlockError(path_ + ": no key '" + key + "'");
  return it->second;
}

int KeyFile::get_int(const std::string& key, int lo, int hi) const {
  const double v = get(key);
  const double r = std::round(v);
  if (std::fabs(v - r) > 1e-9 || r < lo || r > hi)
    throw BlockError(path_ + ": " + key + " = " + num(v) + " is not an integer in " +
                     std::to_string(lo) + ".." + std::to_string(hi));
  return static_cast<int>(r);
}

// ---- tuning.txt ------------------------------------------------------------------------------------
Tuning read_tuning(const std::string& path) {
  const harx::Table t = table(path, false);
  const auto& band = column(t, path, "band");
  const auto& vf = column(t, path, "vfine");
  const auto& f = column(t, path, "f_hz");
  column(t, path, "swing_v");
  Tuning tu;
  for (std::size_t r = 0; r < t.rows(); ++r) {
    const double b = std::round(band[r]);
    require(std::fabs(band[r] - b) < 1e-9 && b >= 0 && b < kBands, path,
            "row " + std::to_string(r + 2) + ": band " + num(band[r]) + " is not 0..7");
    require(f[r] >= 0, path, "row " + std::to_string(r + 2) + ": negative frequency " + num(f[r]));
    auto& c = tu.bands[static_cast<std::size_t>(b)];
    c.vfine.push_back(vf[r]);
    c.f_hz.push_back(f[r]);
  }
  for (int b = 0; b < kBands; ++b) {
    auto& c = tu.bands[b];
    const std::string bn = "band " + std::to_string(b);
    require(static_cast<int>(c.vfine.size()) >= kMinFinePoints, path,
            bn + " has " + std::to_string(c.vfine.size()) + " points, fewer than " +
                std::to_string(kMinFinePoints));
    for (std::size_t k = 1; k < c.vfine.size(); ++k)
      require(c.vfine[k] > c.vfine[k - 1], path,
              bn + "'s fine voltages do not increase at " + num(c.vfine[k]) + " V");
    require(c.vfine.front() <= kFineLo + 1e-9 && c.vfine.back() >= kFineHi - 1e-9, path,
            bn + " spans " + num(c.vfine.front()) + " to " + num(c.vfine.back()) +
                " V, not the fine range 0.7 to 1.7 V");
  }
  return tu;
}

// ---- key files of the blocks -------------------------------------------------------------------------
Pushing read_pushing(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  Pushing p;
  p.band = k.get_int("band", 0, kBands - 1);
  p.vfine = k.get("vfine");
  p.dfdvcc_hz_per_v = k.get("dfdvcc_hz_per_v");
  p.dfdvdd_hz_per_v = k.get("dfdvdd_hz_per_v");
  return p;
}

RippleFigures read_ripple(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  RippleFigures r;
  r.band = k.get_int("band", 0, kBands - 1);
  r.vfine = k.get("vfine");
  r.hz_per_v = k.get("ripple_hz_per_v");
  r.phase_deg = k.get("ripple_phase_deg");
  r.die_per_source = k.get("die_per_source");
  r.die_phase_deg = k.get("die_phase_deg");
  if (!(r.hz_per_v > 0) || !(r.die_per_source > 0))
    throw BlockError(path + ": ripple_hz_per_v and die_per_source must be > 0");
  if (!(r.phase_deg > -360 && r.phase_deg <= 360) || !(r.die_phase_deg > -360 && r.die_phase_deg <= 360))
    throw BlockError(path + ": ripple_phase_deg and die_phase_deg must lie in (-360, 360]");
  return r;
}

ChargePumpFigures read_cp(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  ChargePumpFigures c;
  c.icp_up = k.get("icp_up_a");
  c.icp_dn = k.get("icp_dn_a");
  c.itrim_up = k.get("itrim_up_a");
  c.itrim_dn = k.get("itrim_dn_a");
  c.trim_dv_up = k.get("trim_dv_up_v");
  c.trim_dv_dn = k.get("trim_dv_dn_v");
  c.latency = k.get("latency_s");
  c.latency_dn = k.get("latency_dn_s");
  c.preset_ohm = k.get("preset_ohm");
  c.preset_v = k.get("preset_v");
  for (const auto& [name, v] : {std::pair<const char*, double>{"icp_up_a", c.icp_up},
                                {"icp_dn_a", c.icp_dn},
                                {"itrim_up_a", c.itrim_up},
                                {"itrim_dn_a", c.itrim_dn},
                                {"trim_dv_up_v", c.trim_dv_up},
                                {"trim_dv_dn_v", c.trim_dv_dn}})
    require(v > 0, path, std::string(name) + " = " + num(v) + ": a magnitude, which must be > 0");
  require(c.latency >= 0 && c.latency < 10e-9, path,
          "latency_s = " + num(c.latency) + " is not in 0 to 10 ns");
  require(c.latency_dn >= 0 && c.latency_dn < 10e-9, path,
          "latency_dn_s = " + num(c.latency_dn) + " is not in 0 to 10 ns");
  require(c.preset_ohm > 0, path, "preset_ohm = " + num(c.preset_ohm) + " must be > 0");
  require(c.preset_v > 0.5 && c.preset_v < 2, path,
          "preset_v = " + num(c.preset_v) + " V is not in 0.5 to 2 V (the ring's reference)");
  return c;
}

CpVctlFigures read_cp_vctl(const std::string& path) {
  const harx::Table t = table(path, false);
  CpVctlFigures c;
  c.vctl = column(t, path, "vctl");
  c.icp_up = column(t, path, "icp_up");
  c.icp_dn = column(t, path, "icp_dn");
  require(c.vctl.size() >= 3, path, std::to_string(c.vctl.size()) + " rows, fewer than 3");
  for (std::size_t r = 0; r < c.vctl.size(); ++r) {
    const std::string row = "row " + std::to_string(r + 2) + ": ";
    require(r == 0 || c.vctl[r] > c.vctl[r - 1], path,
            row + "vctl " + num(c.vctl[r]) + " V does not increase");
    require(c.icp_up[r] > 0 && c.icp_dn[r] > 0, path,
            row + "icp_up " + num(c.icp_up[r]) + ", icp_dn " + num(c.icp_dn[r]) +
                ": magnitudes, which must be > 0");
  }
  return c;
}

double cp_vctl_at(const std::vector<double>& vctl, const std::vector<double>& i, double v) {
  if (v <= vctl.front()) return i.front();
  if (v >= vctl.back()) return i.back();
  const std::size_t j = static_cast<std::size_t>(std::upper_bound(vctl.begin(), vctl.end(), v) - vctl.begin());
  const double f = (v - vctl[j - 1]) / (vctl[j] - vctl[j - 1]);
  return i[j - 1] + f * (i[j] - i[j - 1]);
}

PdFigures read_pd(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  PdFigures p;
  p.delay = k.get("pd_delay_s");
  require(p.delay >= 0 && p.delay <= 200e-12, path,
          "pd_delay_s = " + num(p.delay) + " is not in 0 to 200 ps");
  return p;
}

IqFigures read_iq(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  IqFigures q;
  q.error_deg = k.get("iq_error_deg");
  q.duty_i = k.get("duty_i");
  q.duty_q = k.get("duty_q");
  for (const auto& [name, v] : {std::pair<const char*, double>{"duty_i", q.duty_i}, {"duty_q", q.duty_q}})
    require(v >= 0.3 && v <= 0.7, path, std::string(name) + " = " + num(v) + " is not in 0.3 to 0.7");
  const double qr = 0.25 + q.error_deg / 360.0, qf = qr + q.duty_q;
  require(qr > 0 && qr < q.duty_i && q.duty_i < qf && qf < 1, path,
          "iq_error_deg = " + num(q.error_deg) + " with duty_i " + num(q.duty_i) + " and duty_q " +
              num(q.duty_q) + " puts the edges out of the order I rise, Q rise, I fall, Q fall "
              "within one period (at 0, " + num(qr) + ", " + num(q.duty_i) + ", " + num(qf) + ")");
  return q;
}

LoopFilterFigures read_lf(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  LoopFilterFigures l;
  l.r1 = k.get("r1_ohm");
  l.c1 = k.get("c1_f");
  l.c2 = k.get("c2_f");
  require(l.r1 > 0 && l.c1 > 0 && l.c2 > 0, path, "r1_ohm, c1_f and c2_f must be > 0");
  return l;
}

PulseFigures read_pulse(const std::string& table_path, const std::string& info_path) {
  const harx::Table t = table(table_path, true);
  PulseFigures p;
  p.t = column(t, table_path, "time");
  p.v = column(t, table_path, "v");
  require(p.t.size() >= 4, table_path, "fewer than four rows");
  require(p.t.front() >= -1e-15, table_path,
          "time starts at " + num(p.t.front()) + " s, before the bit's start");
  const KeyFile k = KeyFile::read(info_path);
  p.v_low = k.get("v_low");
  p.ui = k.get("ui_s");
  require(std::fabs(p.ui / 1e-10 - 1) < 1e-6, info_path,
          "ui_s = " + num(p.ui) + ": the model runs at 10 Gb/s (1e-10 s)");
  double peak = 0;
  for (double v : p.v) peak = std::max(peak, v);
  require(peak > 0, table_path, "the pulse never rises above its all-low level");
  require(p.t.back() - p.t.front() > 2 * p.ui, table_path, "the pulse lasts less than two UI");
  // The table must reach past the pulse: over its last UI the pulse stays within 1 % of its peak.
  double tail = 0;
  for (std::size_t k = 0; k < p.t.size(); ++k)
    if (p.t[k] >= p.t.back() - p.ui) tail = std::max(tail, std::fabs(p.v[k]));
  require(tail <= 0.01 * peak, table_path,
          "the pulse is still " + num(tail) + " V (" + num(100 * tail / peak) +
              " % of its peak) over the table's last UI: the table ends before the pulse has decayed");
  return p;
}

CtleFigures read_ctle(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  CtleFigures c;
  c.boost_db = k.get("boost_db");
  c.peak_hz = k.get("peak_hz");
  require(c.peak_hz > 0, path, "peak_hz must be > 0");
  return c;
}

JitterFigures read_jitter(const std::string& path) {
  const KeyFile k = KeyFile::read(path);
  JitterFigures j;
  j.stage_delay = k.get("stage_delay_s");
  j.stage_jitter = k.get("stage_jitter_s");
  j.slope = k.get("slope_v_per_s");
  j.noise_v = k.get("noise_v");
  j.stages = k.get_int("stages", 1, 64);
  require(j.stage_delay > 0, path, "stage_delay_s must be > 0");
  require(j.stage_jitter >= 0 && j.stage_jitter < j.stage_delay, path,
          "stage_jitter_s = " + num(j.stage_jitter) + " is not in 0 to stage_delay_s");
  return j;
}

Blocks read_blocks(const std::string& dir, bool pushing) {
  const std::string d = dir.empty() || dir.back() == '/' ? dir : dir + "/";
  Blocks b;
  b.tuning = read_tuning(d + "tuning.txt");
  if (pushing) {
    b.pushing = read_pushing(d + "pushing.txt");
    b.has_pushing = true;
  }
  b.cp = read_cp(d + "cp.txt");
  b.lf = read_lf(d + "lf.txt");
  b.pulse = read_pulse(d + "pulse.txt", d + "pulse_info.txt");
  b.ctle = read_ctle(d + "ctle.txt");
  b.jitter = read_jitter(d + "jitter.txt");
  b.cp_vctl = read_cp_vctl(d + "cp_vctl.txt");
  b.pd = read_pd(d + "pd.txt");
  b.iq = read_iq(d + "iq.txt");
  for (const auto& [name, key, v, col] :
       {std::tuple<const char*, const char*, double, const std::vector<double>*>{
            "icp_up", "icp_up_a", b.cp.icp_up, &b.cp_vctl.icp_up},
        {"icp_dn", "icp_dn_a", b.cp.icp_dn, &b.cp_vctl.icp_dn}}) {
    const double t = cp_vctl_at(b.cp_vctl.vctl, *col, kCpVctlCheckV);
    require(b.cp_vctl.vctl.front() <= kCpVctlCheckV && b.cp_vctl.vctl.back() >= kCpVctlCheckV,
            d + "cp_vctl.txt", "the table does not span vctl = 1.2 V, where cp.txt's currents are");
    require(std::fabs(t / v - 1) <= 0.01, d + "cp.txt",
            std::string(key) + " = " + num(v) + " A and cp_vctl.txt's " + name + " at 1.2 V = " +
                num(t) + " A differ by more than 1 %");
  }
  return b;
}

}  // namespace model
}  // namespace harx
