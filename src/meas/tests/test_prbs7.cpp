// prbs7: the sequence from the polynomial, the PWL include's levels and edges, --hold, bad
// calls; then the include driven through ngspice (a plain resistive termination, no devices),
// sampled back by compare and eye.
#include <set>

#include "table.hpp"
#include "testlib.hpp"

using harx::meas::prbs7;

// The PWL points of one source of the include.
static std::vector<std::pair<double, double>> pwl_points(const std::string& text,
                                                         const std::string& name) {
  std::vector<std::pair<double, double>> pts;
  const auto k = text.find(name + " ");
  if (k == std::string::npos) return pts;
  const auto a = text.find("PWL(", k), b = text.find(')', a);
  std::string body = text.substr(a + 4, b - a - 4);
  for (auto& c : body)
    if (c == '+' || c == '\n') c = ' ';
  std::istringstream ss(body);
  double t, v;
  while (ss >> t >> v) pts.push_back({t, v});
  return pts;
}

static double pwl_at(const std::vector<std::pair<double, double>>& p, double t) {
  if (t <= p.front().first) return p.front().second;
  for (std::size_t k = 1; k < p.size(); ++k)
    if (t <= p[k].first)
      return p[k - 1].second + (t - p[k - 1].first) / (p[k].first - p[k - 1].first) *
                                   (p[k].second - p[k - 1].second);
  return p.back().second;
}

// Time where the PWL crosses v between t0 and t1 (monotonic there).
static double pwl_cross(const std::vector<std::pair<double, double>>& p, double v, double t0,
                        double t1) {
  for (int k = 0; k < 200000; ++k) {
    const double tm = 0.5 * (t0 + t1);
    const bool up = pwl_at(p, t1) > pwl_at(p, t0);
    if ((pwl_at(p, tm) < v) == up)
      t0 = tm;
    else
      t1 = tm;
    if (t1 - t0 < 1e-18) break;
  }
  return 0.5 * (t0 + t1);
}

static std::string bits_string(const std::vector<int>& b) {
  std::string s;
  for (int x : b) s += static_cast<char>('0' + x);
  return s;
}

int main(int argc, char** argv) {
  // ---- the sequence: a[n] = a[n-7] xor a[n-6], register 0000001 (a[-1] = 1), from the recurrence
  CHECK(bits_string(prbs7(1, 24)) == "000001100001010001111001");
  // Seed 127 (all ones): a[0..6] = 0 0 0 0 0 0 1 ... a[n-7]^a[n-6] = 1^1 = 0 for six bits, then
  // a[6] = a[-1]^a[0] = 1^0 = 1.
  CHECK(bits_string(prbs7(127, 8)) == "00000010");
  {
    const auto b = prbs7(1, 127 * 3);
    bool periodic = true;
    for (std::size_t k = 0; k + 127 < b.size(); ++k) periodic = periodic && b[k] == b[k + 127];
    CHECK(periodic);
    int ones = 0;
    for (int k = 0; k < 127; ++k) ones += b[k];
    CHECK(ones == 64);
    std::set<int> windows;  // every non-zero 7-bit word once a period
    for (int k = 0; k < 127; ++k) {
      int w = 0;
      for (int j = 0; j < 7; ++j) w = (w << 1) | b[k + j];
      windows.insert(w);
    }
    CHECK(windows.size() == 127 && !windows.count(0));
  }

  // ---- the include: levels, edges, complementary sources --------------------------------------
  const double ui = 100e-12, t0 = 200e-12, rise = 30e-12, vod = 0.8, vcm = 2.3;
  Run r = run({"prbs7", "--bits", "64", "--seed", "1", "--ui", "100e-12", "--t0", "200e-12",
               "--rise", "30e-12", "--vod", "0.8", "--vcm", "2.3", "--out", "prbs.inc",
               "--bits-out", "prbs.bits"});
  CHECK(r.code == 0);
  CHECK(r["bits"] == 64);
  const auto bits = prbs7(1, 64);
  CHECK(slurp("prbs.bits") == bits_string(bits) + "\n");
  const std::string inc = slurp("prbs.inc");
  CHECK(inc.find("\nVdrv_p drv_p 0 PWL(\n+ ") != std::string::npos);
  CHECK(inc.find("\nVdrv_n drv_n 0 PWL(\n+ ") != std::string::npos);
  const auto pp = pwl_points(inc, "Vdrv_p"), pn = pwl_points(inc, "Vdrv_n");
  // the hold point, two points an edge, the end point (equal successive bits have none between)
  std::size_t edges = 0;
  for (int k = 1; k < 64; ++k) edges += bits[k] != bits[k - 1] ? 1 : 0;
  CHECK(pp.size() == 2 + 2 * edges && pp.size() == pn.size());
  for (int k = 0; k < 64; ++k) {
    const double tc = t0 + (k + 0.5) * ui;
    NEAR(pwl_at(pp, tc), vcm + (bits[k] ? 0.2 : -0.2), 1e-12);  // vcm +/- vod/4
    NEAR(pwl_at(pp, tc) + pwl_at(pn, tc), 2 * vcm, 1e-12);
  }
  NEAR(pwl_at(pp, 0), vcm - 0.2, 1e-12);  // the hold level: the first bit's (0)
  // Bits 4, 5 are 0, 1: a rising edge of p centred on t0 + 5 ui, 20-80% time = rise.
  {
    const double tb = t0 + 5 * ui, lo = vcm - 0.2, span = 0.4;
    const double t20 = pwl_cross(pp, lo + 0.2 * span, tb - 0.5 * ui, tb + 0.5 * ui);
    const double t80 = pwl_cross(pp, lo + 0.8 * span, tb - 0.5 * ui, tb + 0.5 * ui);
    const double t50 = pwl_cross(pp, lo + 0.5 * span, tb - 0.5 * ui, tb + 0.5 * ui);
    NEAR(t80 - t20, rise, 1e-16);
    NEAR(t50, tb, 1e-16);
    // A ramp: its 2 points, 0.5 * rise / 0.6 either side of the boundary (a raised cosine's 9
    // points, or a ramp twice as long, would fail here).
    std::vector<double> in_edge;
    for (const auto& p : pp)
      if (p.first >= tb - 0.5 * ui && p.first <= tb + 0.5 * ui) in_edge.push_back(p.first);
    CHECK(in_edge.size() == 2);
    if (in_edge.size() == 2) {
      NEAR(in_edge[0], tb - 0.5 * rise / 0.6, 1e-16);
      NEAR(in_edge[1], tb + 0.5 * rise / 0.6, 1e-16);
    }
  }
  // --hold 0: both sources at vcm before t0, the edge to the first bit centred on t0.
  r = run({"prbs7", "--bits", "8", "--seed", "1", "--ui", "100e-12", "--t0", "200e-12", "--rise",
           "30e-12", "--vod", "0.8", "--vcm", "2.3", "--out", "hold.inc", "--bits-out",
           "hold.bits", "--hold", "0"});
  CHECK(r.code == 0);
  {
    const auto hp = pwl_points(slurp("hold.inc"), "Vdrv_p");
    const auto hn = pwl_points(slurp("hold.inc"), "Vdrv_n");
    NEAR(pwl_at(hp, 0), vcm, 1e-12);
    NEAR(pwl_at(hn, 0), vcm, 1e-12);
    NEAR(pwl_at(hp, t0 - 0.5 * ui), vcm, 1e-12);
    NEAR(pwl_at(hp, t0), vcm - 0.1, 1e-12);  // the middle of the edge from vcm to vcm - vod/4
    NEAR(pwl_at(hp, t0 + 0.5 * ui), vcm - 0.2, 1e-12);
  }
  // Bad calls: seed 0 and 128, an edge longer than the unit interval, a garbled number, an
  // unknown or missing option, an edge at t0 that would start before time 0.
  const std::vector<std::string> base = {"prbs7", "--bits", "8", "--ui", "100e-12", "--t0",
                                         "200e-12", "--vod", "0.8", "--vcm", "2.3", "--out",
                                         "bad.inc", "--bits-out", "bad.bits"};
  auto with = [&](std::vector<std::string> extra) {
    auto a = base;
    a.insert(a.end(), extra.begin(), extra.end());
    return a;
  };
  CHECK(run(with({"--seed", "1", "--rise", "30e-12"})).code == 0);
  FAILS(with({"--seed", "0", "--rise", "30e-12"}));
  FAILS(with({"--seed", "128", "--rise", "30e-12"}));
  FAILS(with({"--seed", "1", "--rise", "61e-12"}));  // its ramp lasts 101.7 ps, over the ui
  CHECK(run(with({"--seed", "1", "--rise", "59e-12"})).code == 0);  // 98.3 ps: fits
  FAILS(with({"--seed", "1", "--rise", "30ps"}));
  FAILS(with({"--seed", "1x", "--rise", "30e-12"}));
  FAILS(with({"--seed", "1", "--rise", "30e-12", "--color", "red"}));
  FAILS(with({"--seed", "1"}));
  FAILS({"prbs7", "--bits", "8", "--seed", "1", "--ui", "100e-12", "--t0", "0", "--rise", "30e-12",
         "--vod", "0.8", "--vcm", "2.3", "--out", "bad.inc", "--bits-out", "bad.bits", "--hold",
         "0"});

  // ---- through ngspice: 50 ohm a side into 50 ohm terminations to 2.3 V -----------------------
  const std::string ngspice = argc > 2 ? argv[2] : "";
  if (ngspice.empty() || ngspice.find("NOTFOUND") != std::string::npos) {
    std::fprintf(stderr, "ngspice not found: the include was not checked in ngspice\n");
    ++failures;
    return finish("meas.prbs7");
  }
  write("prbs_deck.sp",
        "prbs7 include through a resistive termination\n"
        ".include prbs.inc\n"
        "Rsp drv_p pad_p 50\nRsn drv_n pad_n 50\nRtp pad_p vt 50\nRtn pad_n vt 50\n"
        "Vt vt 0 2.3\n"
        "* clock rising through 0 V at the bit centres t0 + (k + 0.5) ui\n"
        "Vck ck 0 PULSE(-1 1 245p 10p 10p 40p 100p)\n"
        ".control\nset num_threads=1\ntran 1p 6.8n\nset wr_singlescale\nset wr_vecnames\n"
        "let d = v(pad_p) - v(pad_n)\nwrdata prbs_out.txt d v(ck)\n.endc\n.end\n");
  const int rc = std::system((ngspice + " -b prbs_deck.sp > prbs_deck.log 2>&1").c_str());
  CHECK(rc == 0);
  r = run({"compare", "--ref", "prbs.bits", "--table", "prbs_out.txt", "--clock", "v(ck)",
           "--edge", "rise", "--cols", "d", "--stride", "1", "--threshold", "0", "--from",
           "200e-12", "--to", "6.6e-9"});
  CHECK(r.code == 0);
  CHECK(r["errors"] == 0 && r["bits"] == 64 && r["phase"] == 0);
  // One unit interval later every sample carries the next bit.
  r = run({"compare", "--ref", "prbs.bits", "--table", "prbs_out.txt", "--clock", "v(ck)",
           "--edge", "rise", "--cols", "d", "--stride", "1", "--threshold", "0", "--from",
           "200e-12", "--to", "6.5e-9", "--delay", "100e-12"});
  CHECK(r["errors"] == 0 && r["bits"] == 63 && r["phase"] == 1);
  // The eye at the pads: +/- vod/4 after the 50/50 divider, open over the whole interval.
  r = run({"eye", "--table", "prbs_out.txt", "--signal", "d", "--ui", "100e-12", "--t0",
           "200e-12", "--from", "200e-12", "--to", "6.6e-9"});
  CHECK(r.code == 0);
  NEAR(r["eye_height_mv"], 1e3 * vod / 2, 0.5);
  NEAR(r["eye_width_ui"], 1.0, 0.01);
  NEAR(r["eye_phase_ui"], 0.5, 0.01);
  return finish("meas.prbs7");
}
