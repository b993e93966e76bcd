// harx-meas: the command line. One subcommand a measurement; figures print as `name = number`
// on stdout only once the whole measurement has been made; any failure prints a message on
// stderr and returns non-zero (1: input or measurement, 2: usage).
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include "meas.hpp"
#include "table.hpp"

namespace harx {
namespace meas {

namespace {

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ---- options: `--name value` pairs, each known to the subcommand --------------------------------
class Opts {
 public:
  Opts(const std::vector<std::string>& args, const std::set<std::string>& allowed,
       const std::set<std::string>& repeatable = {}) {
    for (std::size_t k = 1; k < args.size(); ++k) {
      const std::string& a = args[k];
      if (a.size() < 3 || a.compare(0, 2, "--") != 0)
        throw UsageError("unexpected argument '" + a + "' (options are --name value)");
      const std::string name = a.substr(2);
      if (!allowed.count(name)) throw UsageError("unknown option --" + name);
      if (k + 1 >= args.size() || args[k + 1].compare(0, 2, "--") == 0)
        throw UsageError("option --" + name + " needs a value");
      if (vals_.count(name) && !repeatable.count(name))
        throw UsageError("option --" + name + " given twice");
      vals_[name].push_back(args[++k]);
    }
  }
  bool has(const std::string& n) const { return vals_.count(n) != 0; }
  const std::string& str(const std::string& n) const {
    auto it = vals_.find(n);
    if (it == vals_.end()) throw UsageError("option --" + n + " is required");
    return it->second.front();
  }
  std::vector<std::string> all(const std::string& n) const {
    auto it = vals_.find(n);
    return it == vals_.end() ? std::vector<std::string>{} : it->second;
  }
  double num(const std::string& n) const { return to_num(n, str(n)); }
  double num(const std::string& n, double dflt) const { return has(n) ? num(n) : dflt; }
  long integer(const std::string& n) const {
    const std::string& s = str(n);
    const char* b = s.c_str();
    char* end = nullptr;
    errno = 0;
    const long v = std::strtol(b, &end, 10);
    if (errno || end != b + s.size() || s.empty())
      throw UsageError("option --" + n + ": not an integer: '" + s + "'");
    return v;
  }

 private:
  std::map<std::string, std::vector<std::string>> vals_;
  static double to_num(const std::string& n, const std::string& s) {
    const char* b = s.c_str();
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(b, &end);
    if (errno || end != b + s.size() || s.empty() || !std::isfinite(v))
      throw UsageError("option --" + n + ": not a number: '" + s + "'");
    return v;
  }
};

// ---- output: figures collected, printed only when every one has been made -----------------------
class Figures {
 public:
  void add(const std::string& name, double v) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.9g", v);
    lines_.push_back(name + " = " + buf);
  }
  void add_int(const std::string& name, long v) { lines_.push_back(name + " = " + std::to_string(v)); }
  void comment(const std::string& text) { lines_.push_back("# " + text); }
  void print(std::ostream& out) const {
    for (const auto& l : lines_) out << l << "\n";
  }

 private:
  std::vector<std::string> lines_;
};

std::vector<std::string> split(const std::string& s, char sep) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : s) {
    if (c == sep) {
      out.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  out.push_back(cur);
  return out;
}

void write_file(const std::string& path, const std::string& text) {
  std::ofstream f(path);
  if (!f) throw MeasError("cannot write " + path);
  f << text;
  f.close();
  if (!f) throw MeasError("cannot write " + path);
}

// ---- prbs7 ------------------------------------------------------------------------------------------
void cmd_prbs7(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"bits", "seed", "ui", "t0", "rise", "vod", "vcm", "out", "bits-out", "hold"});
  const long n = o.integer("bits");
  const long seed = o.integer("seed");
  if (n < 1) throw UsageError("--bits must be 1 or more");
  if (seed < 1 || seed > 127) throw UsageError("--seed must be 1..127 (0 locks the LFSR)");
  PwlSpec sp;
  sp.ui = o.num("ui");
  sp.t0 = o.num("t0");
  sp.rise = o.num("rise");
  sp.vod = o.num("vod");
  sp.vcm = o.num("vcm");
  sp.has_hold = o.has("hold");
  sp.hold = o.num("hold", 0.0);
  const std::string out = o.str("out"), bits_out = o.str("bits-out");
  const auto bits = prbs7(static_cast<int>(seed), static_cast<std::size_t>(n));
  std::ostringstream c;
  c << "* harx-meas prbs7: PRBS7 (x^7 + x^6 + 1), " << n << " bits from seed " << seed
    << ", ui " << sp.ui << " s from t0 " << sp.t0 << " s, linear edges of 20-80% time "
    << sp.rise << " s\n"
    << "* open-circuit voltages of a 50 ohm-a-side driver: vcm " << sp.vcm << " V +/- vod/4, vod "
    << sp.vod << " Vppd open circuit; before t0 p - n = "
    << (sp.has_hold ? sp.hold : (bits[0] ? 0.5 : -0.5) * sp.vod) << " V\n";
  const std::string text = prbs_pwl_include(bits, sp, c.str());
  std::string line;
  for (int b : bits) line += static_cast<char>('0' + b);
  write_file(out, text);
  write_file(bits_out, line + "\n");
  fig.add_int("bits", n);
  long ones = 0;
  for (int b : bits) ones += b;
  fig.add_int("ones", ones);
}

// ---- compare ------------------------------------------------------------------------------------------
void cmd_compare(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"ref", "table", "clock", "edge", "delay", "cols", "stride", "threshold", "from", "to",
             "period", "phase", "clock-threshold"});
  const auto ref = read_bits(o.str("ref"));
  const harx::Table t = harx::read_table(o.str("table"));
  const std::string e = o.str("edge");
  if (e != "rise" && e != "fall") throw UsageError("--edge must be rise or fall");
  const double delay = o.num("delay", 0.0), thr = o.num("threshold");
  const double ck_thr = o.num("clock-threshold", thr);
  const double from = o.num("from"), to = o.num("to");
  const long stride = o.integer("stride");
  if (stride < 1) throw UsageError("--stride must be 1 or more");
  long period = static_cast<long>(ref.size());
  if (o.has("period")) period = o.integer("period");
  if (period < 1) throw UsageError("--period must be 1 or more");
  long phase = -1;
  if (o.has("phase")) {
    phase = o.integer("phase");
    if (phase < 0) throw UsageError("--phase must not be negative");
  }
  std::vector<const std::vector<double>*> cols;
  for (const auto& c : split(o.str("cols"), ',')) {
    if (c.empty()) throw UsageError("--cols holds an empty name");
    cols.push_back(&t.col(c));
  }
  const auto edges = crossings(t.scale(), t.col(o.str("clock")), ck_thr,
                               e == "rise" ? Edge::rise : Edge::fall, from, to);
  if (edges.empty())
    throw MeasError("no " + e + " edge of the clock crosses the threshold in the window");
  std::vector<std::vector<int>> samples;
  for (double tk : edges) {
    const double ts = tk + delay;
    if (ts < t.scale().front() || ts > t.scale().back())
      throw MeasError("a sample time (clock edge + delay) lies outside the data");
    std::vector<int> row;
    for (const auto* c : cols) row.push_back(harx::interp(t.scale(), *c, ts) > thr ? 1 : 0);
    samples.push_back(row);
  }
  const auto r = compare_streams(ref, static_cast<std::size_t>(period), samples,
                                 static_cast<std::size_t>(stride), phase);
  fig.add_int("errors", r.errors);
  fig.add_int("bits", r.bits);
  fig.add_int("phase", r.phase);
}

// ---- eye ------------------------------------------------------------------------------------------
void cmd_eye(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"table", "signal", "ui", "t0", "from", "to", "threshold", "ref", "period"});
  const harx::Table t = harx::read_table(o.str("table"));
  std::vector<int> ref;
  std::size_t period = 0;
  if (o.has("ref")) {
    ref = read_bits(o.str("ref"));
    period = ref.size();
    if (o.has("period")) {
      const long p = o.integer("period");
      if (p < 1) throw UsageError("--period must be 1 or more");
      period = static_cast<std::size_t>(p);
    }
  } else if (o.has("period")) {
    throw UsageError("--period needs --ref");
  }
  const auto r = eye(t.scale(), t.col(o.str("signal")), o.num("ui"), o.num("t0"), o.num("from"),
                     o.num("to"), o.num("threshold", 0.0), o.has("ref") ? &ref : nullptr, period);
  fig.add("eye_width_ui", r.width_ui);
  fig.add("eye_height_mv", 1e3 * r.height_v);
  fig.add("eye_phase_ui", r.phase_ui);
  if (r.ref_errors >= 0) fig.add_int("eye_ref_errors", r.ref_errors);
}

// ---- freq ------------------------------------------------------------------------------------------
void cmd_freq(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"table", "signal", "from", "to", "threshold"});
  const harx::Table t = harx::read_table(o.str("table"));
  const auto& y = t.col(o.str("signal"));
  const double from = o.num("from"), to = o.num("to");
  const double thr = o.has("threshold") ? o.num("threshold") : mean_over(t.scale(), y, from, to);
  const auto r = frequency(t.scale(), y, thr, from, to);
  fig.add("freq_ghz", r.freq_hz * 1e-9);
  fig.add_int("cycles", r.cycles);
}

// ---- iq ------------------------------------------------------------------------------------------
void cmd_iq(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"table", "i", "q", "from", "to", "threshold"});
  const harx::Table t = harx::read_table(o.str("table"));
  const auto& i = t.col(o.str("i"));
  const auto& q = t.col(o.str("q"));
  const double from = o.num("from"), to = o.num("to");
  const double ti = o.has("threshold") ? o.num("threshold") : mean_over(t.scale(), i, from, to);
  const double tq = o.has("threshold") ? o.num("threshold") : mean_over(t.scale(), q, from, to);
  const auto r = iq_phase(t.scale(), i, ti, q, tq, from, to);
  fig.add("iq_error_deg", std::fabs(r.signed_deg));
  fig.add("iq_signed_deg", r.signed_deg);
}

// ---- wander ------------------------------------------------------------------------------------------
void cmd_wander(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"table", "signal", "ui", "t0", "from", "to", "threshold"});
  const harx::Table t = harx::read_table(o.str("table"));
  const auto r = clock_wander(t.scale(), t.col(o.str("signal")), o.num("ui"), o.num("t0"),
                              o.num("from"), o.num("to"), o.num("threshold", 0.0));
  fig.add("clock_wander_uipp", r.wander_uipp);
  fig.add_int("clock_crossings", r.crossings);
  fig.add("clock_phase_ui", r.phase_ui);
  fig.add("clock_rise_fall_ui", r.rise_fall_ui);
}

// ---- energy ------------------------------------------------------------------------------------------
void cmd_energy(const std::vector<std::string>& a, Figures& fig, std::ostream& err) {
  Opts o(a, {"table", "supply", "from", "to", "bitrate", "add-watts"}, {"supply"});
  const harx::Table t = harx::read_table(o.str("table"));
  const double from = o.num("from"), to = o.num("to"), bitrate = o.num("bitrate");
  const double add = o.num("add-watts", 0.0);
  if (!(bitrate > 0)) throw UsageError("--bitrate must be positive");
  const auto sup = o.all("supply");
  if (sup.empty()) throw UsageError("option --supply is required");
  double total = 0;
  for (const auto& s : sup) {
    // VCOL:ICOL, split at the colon that leaves two columns of the table.
    const std::vector<double>* v = nullptr;
    const std::vector<double>* i = nullptr;
    for (std::size_t k = s.find(':'); k != std::string::npos; k = s.find(':', k + 1)) {
      if (t.has(s.substr(0, k)) && t.has(s.substr(k + 1))) {
        v = &t.col(s.substr(0, k));
        i = &t.col(s.substr(k + 1));
        break;
      }
    }
    if (!v) throw MeasError("--supply " + s + " is not VCOL:ICOL with two columns of the table");
    const double p = delivered_power(t.scale(), *v, *i, from, to);
    if (p < 0)
      err << "harx-meas energy: warning: supply " << s << " absorbs " << -p * 1e3
          << " mW on the mean (its current is positive into its + terminal)\n";
    total += p;
  }
  if (total < 0)
    throw MeasError("the supplies absorb power on the mean: their currents do not follow "
                    "ngspice's V-source sign (negative while delivering)");
  total += add;
  fig.add("energy_pj_per_bit", total / bitrate * 1e12);
  fig.add("power_mw", total * 1e3);
}

// ---- pick, coverage ------------------------------------------------------------------------------------------
std::vector<TuningPoint> tuning_table(const std::string& path) {
  const harx::Table t = harx::read_table(path, false);
  const auto& b = t.col("band");
  const auto& v = t.col("vfine");
  const auto& f = t.col("freq_ghz");
  std::vector<TuningPoint> pts;
  for (std::size_t k = 0; k < t.rows(); ++k) pts.push_back({b[k], v[k], f[k]});
  return pts;
}

void cmd_pick(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"table", "target"});
  const auto r = pick_band(tuning_table(o.str("table")), o.num("target"));
  fig.add("band", r.band);
  fig.add("vfine_v", r.vfine);
  fig.add("pick_freq_ghz", r.freq_ghz);
}

void cmd_coverage(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"table", "around"});
  const auto r = coverage(tuning_table(o.str("table")), o.num("around"));
  fig.add("ring_low_ghz", r.first);
  fig.add("ring_high_ghz", r.second);
}

// ---- hbt-list, vce, vce-script ------------------------------------------------------------------------
void cmd_hbt_list(const std::vector<std::string>& a, std::ostream& out) {
  Opts o(a, {"deck", "include", "out"}, {"include"});
  const auto hbts = list_hbts(o.str("deck"), o.all("include"));
  std::ostringstream s;
  for (const auto& h : hbts) s << h.path << " " << h.type << " " << h.c << " " << h.e << "\n";
  if (o.has("out"))
    write_file(o.str("out"), s.str());
  else
    out << s.str();
}

void cmd_vce(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"list"});
  const auto m = vce_margin(read_vce_list(o.str("list")));
  fig.add("vce_margin_v", m.margin_v);
  fig.comment("worst: " + m.worst);
}

void cmd_vce_script(const std::vector<std::string>& a, Figures& fig) {
  Opts o(a, {"list", "from", "to", "out", "result"});
  const auto hbts = read_hbt_list(o.str("list"));
  const std::string result = o.has("result") ? o.str("result") : "hbt_vce.txt";
  write_file(o.str("out"), vce_script(hbts, o.num("from"), o.num("to"), result));
  fig.add_int("hbts", static_cast<long>(hbts.size()));
}

}  // namespace

// ---- help ------------------------------------------------------------------------------------------
std::string help_text() {
  return R"(harx-meas: measurements of ngspice results (tables written by wrdata with
wr_singlescale and wr_vecnames). Figures print as `name = number` on stdout; a missing,
garbled or empty input, an unknown option, or a measurement that cannot be made exits
non-zero (1: input or measurement, 2: usage) with a message on stderr. Times in seconds,
voltages in volts; every window [from, to] must lie inside the table's time.

harx-meas help
    this text.

harx-meas prbs7 --bits N --seed S --ui SEC --t0 SEC --rise SEC --vod VPP --vcm V
                --out FILE --bits-out FILE [--hold V]
    PRBS7 (x^7 + x^6 + 1, LFSR seeded with S = 1..127; each new bit = register bit 6 xor
    bit 5, shifted in at bit 0 and output). Writes a SPICE include with
    `Vdrv_p drv_p 0 PWL(...)` and `Vdrv_n drv_n 0 PWL(...)`, the open-circuit voltages
    vcm +/- vod/4 of a 50 ohm-a-side driver (vod: open-circuit differential Vpp); bit k over
    [t0 + k*ui, t0 + (k+1)*ui); linear edges (2 points) centred on the bit boundaries
    whose 20-80% time is --rise (at most 0.6 ui). --hold: the open-circuit differential
    voltage p - n before t0 (default the first bit's). --bits-out: the bits as one line of
    0/1. Prints bits, ones.

harx-meas compare --ref FILE --table FILE --clock COL --edge rise|fall [--delay SEC]
                  --cols C1,C2,... --stride S --threshold V --from SEC --to SEC
                  [--period P] [--phase PH] [--clock-threshold V]
    Samples the columns at t_k + delay, t_k the interpolated crossings of the threshold by
    the clock in the --edge direction within [from, to]; a sample above the threshold is 1.
    Column c at sample k carries reference bit (S*(ncols*k + c) + phase) mod P (P: default
    the reference's length; 127 for PRBS7). The phase with the fewest errors is taken (the
    smallest on a tie), unless --phase fixes it; no polarity inversion is ever accepted.
    --clock-threshold: the clock's own threshold (default --threshold). Prints errors, bits
    (ncols times samples), phase.

harx-meas eye --table FILE --signal COL --ui SEC --t0 SEC --from SEC --to SEC
              [--threshold V] [--ref FILE [--period P]]
    Folds the crossings of the threshold (default 0 V) within [from, to] on the unit
    interval from t0. eye_width_ui: the largest gap between their phases on the unit circle;
    eye_phase_ui: its middle; eye_height_mv: at that phase, one sample a unit interval
    (interpolated), the least sample of a 1 minus the greatest of a 0, in mV. A sample's bit
    is its side of the threshold, or with --ref the reference bit it carries (aligned by the
    phase with the fewest decision errors; then a closed eye reads negative, and
    eye_ref_errors prints the decision errors).

harx-meas freq --table FILE --signal COL --from SEC --to SEC [--threshold V]
    Rising crossings of the threshold (default the signal's mean over the window):
    freq_ghz = (count - 1) / (last - first); cycles = count - 1.

harx-meas iq --table FILE --i COL --q COL --from SEC --to SEC [--threshold V]
    Phase of q behind i: for each rising (and each falling) crossing of i that has a next
    one in the window, the delay to the next crossing of q in the same direction over that
    period of i, in degrees; the mean over all of them (on the circle), minus 90.
    Thresholds: default each signal's mean over the window. Prints iq_error_deg (the
    magnitude) and iq_signed_deg (in (-180, 180]; positive: q more than 90 degrees behind).

harx-meas wander --table FILE --signal COL --ui SEC --t0 SEC --from SEC --to SEC
                 [--threshold V]
    The recovered clock's wander against the sent bits' grid (bit k over
    [t0 + k*ui, t0 + (k+1)*ui)): every crossing of the threshold (default 0 V; both
    directions) in [from, to], its phase frac((t - t0) / ui), and its deviation from the
    phases' mean on the circle, wrapped into (-0.5, 0.5]. Prints clock_wander_uipp (the
    greatest deviation minus the least, UI), clock_crossings, clock_phase_ui (the mean, in
    [0, 1)) and clock_rise_fall_ui (the rising crossings' mean deviation minus the falling
    ones'). Fails on fewer than 8 crossings, and on deviations that span more than 0.5 UI
    (the phase is ambiguous: a clock that slips cycles).

harx-meas energy --table FILE --supply VCOL:ICOL [--supply VCOL:ICOL ...] --from SEC
                 --to SEC --bitrate BPS [--add-watts W]
    Delivered power: each supply's current as ngspice gives it for a V source (positive
    into its + terminal, so negative while delivering), power -v*i; the mean of the sum
    (trapezoid over time) over the window, plus --add-watts. Prints energy_pj_per_bit
    (power over the bit rate) and power_mw. A supply that absorbs power on the mean is
    warned about; a total that absorbs power fails.

harx-meas pick --table FILE --target GHZ
    The table's columns band, vfine, freq_ghz (rows in any order) give each band's tuning
    curve (two points or more, strictly monotonic). The band whose range holds the target
    farthest from its ends (the lower band on a tie); vfine interpolated on its curve.
    Prints band, vfine_v, pick_freq_ghz. Fails if no band holds the target.

harx-meas coverage --table FILE --around GHZ
    The contiguous span that the union of the bands' ranges covers around the frequency:
    ring_low_ghz, ring_high_ghz. Fails if no band holds it.

harx-meas hbt-list --deck FILE [--include FILE ...] [--out FILE]
    Reads the deck (first line: title), its .include files (relative paths: the including
    file's folder, then the deck's, then the current folder), .subckt definitions and X
    instances (+ continuations, * ; and $ comments; .control blocks and .lib lines skipped;
    --include files read first, as definitions), expands the hierarchy from the top level
    and lists every X instance of npn13G2, npn13G2l, npn13G2v and every Q element
    (`QNAME C B E [S] MODEL ...`) of one of those models as `PATH TYPE NODE_C NODE_E` with
    ngspice's names (lower case; x1.x2.xq1, q.x1.x2.q1; top-level nets bare, inner nets
    x1.net; 0, gnd and .global nets as they are). Other kit cells are skipped; the
    five-terminal HBTs (npn13G2_5t, ...), a Q element of any other model and an undefined
    subcircuit fail.

harx-meas vce-script --list FILE --from SEC --to SEC --out FILE [--result FILE]
    From hbt-list's output, writes ngspice control lines (for `.include` inside .control
    after tran, the transient plot current) that write each HBT's worst v(c) - v(e) over
    the samples in [from, to] as `PATH TYPE VCE_MAX` to --result (default hbt_vce.txt), or
    an `error:` line if the window lies outside the transient. Prints hbts.

harx-meas vce --list FILE
    Reads `PATH TYPE VCE_MAX` lines ('#' comments) and prints vce_margin_v, the least of
    BVCEO minimum - VCE_MAX (1.4 V npn13G2 and npn13G2l, 2.2 V npn13G2v, the kit's process
    specification), and `# worst: PATH`. An unknown type, an error: line or an empty list
    fails.
)";
}

// ---- dispatch ------------------------------------------------------------------------------------------
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  if (args.empty()) {
    err << "harx-meas: no subcommand (harx-meas help lists them)\n";
    return 2;
  }
  const std::string& cmd = args[0];
  if (cmd == "help" || cmd == "--help" || cmd == "-h") {
    if (args.size() > 1) {
      err << "harx-meas help: takes no arguments\n";
      return 2;
    }
    out << help_text();
    return 0;
  }
  Figures fig;
  try {
    if (cmd == "prbs7")
      cmd_prbs7(args, fig);
    else if (cmd == "compare")
      cmd_compare(args, fig);
    else if (cmd == "eye")
      cmd_eye(args, fig);
    else if (cmd == "freq")
      cmd_freq(args, fig);
    else if (cmd == "iq")
      cmd_iq(args, fig);
    else if (cmd == "wander")
      cmd_wander(args, fig);
    else if (cmd == "energy")
      cmd_energy(args, fig, err);
    else if (cmd == "pick")
      cmd_pick(args, fig);
    else if (cmd == "coverage")
      cmd_coverage(args, fig);
    else if (cmd == "hbt-list")
      cmd_hbt_list(args, out);
    else if (cmd == "vce")
      cmd_vce(args, fig);
    else if (cmd == "vce-script")
      cmd_vce_script(args, fig);
    else {
      err << "harx-meas: unknown subcommand '" << cmd << "' (harx-meas help lists them)\n";
      return 2;
    }
  } catch (const UsageError& e) {
    err << "harx-meas " << cmd << ": " << e.what() << " (harx-meas help)\n";
    return 2;
  } catch (const std::exception& e) {
    err << "harx-meas " << cmd << ": " << e.what() << "\n";
    return 1;
  }
  fig.print(out);
  return 0;
}

}  // namespace meas
}  // namespace harx
