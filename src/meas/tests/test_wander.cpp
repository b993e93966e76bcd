// wander: clocks with known crossings against a grid of ui = 100 ps from t0. A 5 GHz clock
// crosses once a unit interval, rising and falling in turn. The tables are trapezoids whose
// edges (20 ps, linear) are centred on the crossings chosen, so that every crossing lies
// exactly where the test puts it: crossing m at t0 + (m + p_m) * ui, its phase frac(p_m).
#include <functional>

#include "testlib.hpp"

static const double ui = 100e-12, t0 = 0.237e-9, A = 0.3, edge = 20e-12;

// Crossings m = 0 .. n-1 at t0 + (m + p(m)) * ui; crossing 0 rises when first_rise (then the
// even ones rise and the odd ones fall), falls otherwise. The table runs from 0 to t0 + (n+1) ui
// or one ui past the last edge.
static void clock(const std::string& path, long n, const std::function<double(long)>& p,
                  bool first_rise = true) {
  std::vector<std::vector<double>> c(2);
  double level = first_rise ? -A : A;
  c[0].push_back(0);
  c[1].push_back(level);
  for (long m = 0; m < n; ++m) {
    const double tc = t0 + (m + p(m)) * ui;
    c[0].push_back(tc - edge / 2);
    c[1].push_back(level);
    level = -level;
    c[0].push_back(tc + edge / 2);
    c[1].push_back(level);
  }
  c[0].push_back(std::max(t0 + (n + 1) * ui, c[0].back() + ui));
  c[1].push_back(level);
  write(path, table({"time", "vci"}, c));
}

static Run wander(const std::string& path, double from, double to, double t0_arg = t0,
                  const std::vector<std::string>& more = {}) {
  std::vector<std::string> a = {"wander", "--table", path, "--signal", "vci", "--ui", g(ui),
                                "--t0", g(t0_arg), "--from", g(from), "--to", g(to)};
  a.insert(a.end(), more.begin(), more.end());
  return run(a);
}

// Distance on the unit circle.
static double circ(double a, double b) {
  const double d = std::fabs(a - b);
  return std::min(d, 1 - d);
}

int main() {
  // The window from t0 + 1.7 ui to t0 + 161.8 ui holds crossings m = 2 .. 161 (160 of them,
  // 80 of each edge) whenever every p_m lies within 0.3 +/- 0.25.
  const double from = t0 + 1.7 * ui, to = t0 + 161.8 * ui;

  // ---- a clean 5 GHz sine clock (sampled every 1 ps) crossing at 0.3 UI ------------------------
  {
    std::vector<std::vector<double>> c(3);
    const double pi = std::acos(-1.0), tp = t0 + 0.3 * ui;
    for (long k = 0; k <= 5000; ++k) {
      const double t = k * 1e-12;
      c[0].push_back(t);
      c[1].push_back(A * std::sin(pi * (t - tp) / ui));
      c[2].push_back(1.0 + A * std::sin(pi * (t - tp) / ui));
    }
    write("sine.txt", table({"time", "vci", "vse"}, c));
    // Crossings at 0.267 ns + k * 0.1 ns: 1.067 .. 3.967 ns in [1, 4] ns, 30 of them.
    Run r = wander("sine.txt", 1e-9, 4e-9);
    CHECK(r.code == 0);
    NEAR(r["clock_wander_uipp"], 0.0, 0.002);
    CHECK(r["clock_crossings"] == 30);
    NEAR(r["clock_phase_ui"], 0.3, 1e-4);
    NEAR(r["clock_rise_fall_ui"], 0.0, 0.002);
    // t0 20 ps later: the crossings sit 0.2 UI earlier in the unit interval (not 0.4).
    r = wander("sine.txt", 1e-9, 4e-9, t0 + 20e-12);
    NEAR(r["clock_phase_ui"], 0.1, 1e-4);
    NEAR(r["clock_wander_uipp"], 0.0, 0.002);
    // A single-ended copy 1 V up with its threshold gives the same.
    r = run({"wander", "--table", "sine.txt", "--signal", "vse", "--ui", g(ui), "--t0", g(t0),
             "--from", "1e-9", "--to", "4e-9", "--threshold", "1.0"});
    CHECK(r.code == 0);
    NEAR(r["clock_wander_uipp"], 0.0, 0.002);
    NEAR(r["clock_phase_ui"], 0.3, 1e-4);
    // Eight crossings (1.067 .. 1.767 ns) are enough; seven (to 1.667 ns) are not.
    r = wander("sine.txt", 1e-9, 1.8e-9);
    CHECK(r.code == 0 && r["clock_crossings"] == 8);
    FAILS({"wander", "--table", "sine.txt", "--signal", "vci", "--ui", g(ui), "--t0", g(t0),
           "--from", "1e-9", "--to", "1.75e-9"});
  }

  // ---- phase modulation by a sine of 0.30 UIpp (period 40 crossings, four periods) ------------
  {
    const double pi = std::acos(-1.0);
    clock("pm.txt", 170, [&](long m) { return 0.3 + 0.15 * std::sin(2 * pi * m / 40.0); });
    Run r = wander("pm.txt", from, to);
    CHECK(r.code == 0);
    NEAR(r["clock_wander_uipp"], 0.30, 0.01);  // not 0.15 (amplitude) nor 0.60
    CHECK(r["clock_crossings"] == 160);
    NEAR(r["clock_phase_ui"], 0.3, 1e-6);
    NEAR(r["clock_rise_fall_ui"], 0.0, 0.01);
  }

  // ---- duty-cycle error: rising crossings at 0.40 UI, falling at 0.55 UI -----------------------
  {
    clock("duty.txt", 170, [](long m) { return m % 2 ? 0.55 : 0.40; });
    Run r = wander("duty.txt", from, to);
    CHECK(r.code == 0);
    NEAR(r["clock_wander_uipp"], 0.15, 1e-6);
    NEAR(r["clock_rise_fall_ui"], -0.15, 1e-6);
    NEAR(r["clock_phase_ui"], 0.475, 1e-6);
    CHECK(r["clock_crossings"] == 160);
    // Swapped: rising at 0.55, falling at 0.40.
    clock("duty_swapped.txt", 170, [](long m) { return m % 2 ? 0.40 : 0.55; });
    r = wander("duty_swapped.txt", from, to);
    NEAR(r["clock_wander_uipp"], 0.15, 1e-6);
    NEAR(r["clock_rise_fall_ui"], 0.15, 1e-6);
    NEAR(r["clock_phase_ui"], 0.475, 1e-6);
    // The first clock inverted (the same crossings, the other edges): +0.15.
    clock("duty_inv.txt", 170, [](long m) { return m % 2 ? 0.55 : 0.40; }, false);
    r = wander("duty_inv.txt", from, to);
    NEAR(r["clock_wander_uipp"], 0.15, 1e-6);
    NEAR(r["clock_rise_fall_ui"], 0.15, 1e-6);
  }

  // ---- phases straddling the 0/1 boundary: 0.97 and 0.03 give 0.06, not 0.94 -------------------
  {
    // Rising at 0.97 (crossing m even at m + 0.97), falling at 0.03 (m odd at m + 1.03): the
    // window from t0 + 2.5 ui to t0 + 162.5 ui holds m = 2 .. 161.
    clock("wrap.txt", 170, [](long m) { return m % 2 ? 1.03 : 0.97; });
    Run r = wander("wrap.txt", t0 + 2.5 * ui, t0 + 162.5 * ui);
    CHECK(r.code == 0);
    NEAR(r["clock_wander_uipp"], 0.06, 1e-6);
    NEAR(r["clock_rise_fall_ui"], -0.06, 1e-6);
    NEAR(circ(r["clock_phase_ui"], 0.0), 0.0, 1e-6);
    CHECK(r["clock_phase_ui"] >= 0 && r["clock_phase_ui"] < 1);
    CHECK(r["clock_crossings"] == 160);
    // The other way round: rising at 0.03, falling at 0.97.
    clock("wrap2.txt", 170, [](long m) { return m % 2 ? 0.97 : 1.03; });
    r = wander("wrap2.txt", t0 + 2.5 * ui, t0 + 162.5 * ui);
    NEAR(r["clock_wander_uipp"], 0.06, 1e-6);
    NEAR(r["clock_rise_fall_ui"], 0.06, 1e-6);
    NEAR(circ(r["clock_phase_ui"], 0.0), 0.0, 1e-6);
  }

  // ---- the extremes in both orders: +0.12 and -0.05 around 0.3 give 0.17 either way -----------
  {
    // One falling crossing (m = 21) and one rising (m = 100) moved; 80 crossings of each edge,
    // so the rising crossings' mean deviation minus the falling ones' is (d100 - d21) / 80.
    clock("early.txt", 170, [](long m) { return 0.3 + (m == 21 ? 0.12 : m == 100 ? -0.05 : 0); });
    clock("late.txt", 170, [](long m) { return 0.3 + (m == 21 ? -0.05 : m == 100 ? 0.12 : 0); });
    Run r = wander("early.txt", from, to);
    NEAR(r["clock_wander_uipp"], 0.17, 1e-6);
    NEAR(r["clock_rise_fall_ui"], -0.17 / 80, 1e-6);
    r = wander("late.txt", from, to);
    NEAR(r["clock_wander_uipp"], 0.17, 1e-6);
    NEAR(r["clock_rise_fall_ui"], 0.17 / 80, 1e-6);
    // A slow drift of 0.447 UI (0.003 UI a crossing over m = 2 .. 151) is a wander, not a slip.
    clock("drift.txt", 160, [](long m) { return 0.3 + 0.003 * (m - 2); });
    r = wander("drift.txt", t0 + 1.7 * ui, t0 + 152.0 * ui);
    CHECK(r.code == 0);
    CHECK(r["clock_crossings"] == 150);
    NEAR(r["clock_wander_uipp"], 0.447, 1e-6);
  }

  // ---- calls that must fail ---------------------------------------------------------------------
  // A clock that slips: 0.006 UI a crossing drifts 0.89 UI over the window (ambiguous), and
  // 0.0125 UI a crossing slips whole cycles.
  clock("slip.txt", 160, [](long m) { return 0.3 + 0.006 * (m - 2); });
  FAILS({"wander", "--table", "slip.txt", "--signal", "vci", "--ui", g(ui), "--t0", g(t0),
         "--from", g(t0 + 1.7 * ui), "--to", g(t0 + 152.0 * ui)});
  clock("slip2.txt", 170, [](long m) { return 0.0125 * m; });
  FAILS({"wander", "--table", "slip2.txt", "--signal", "vci", "--ui", g(ui), "--t0", g(t0),
         "--from", g(t0 + 1.5 * ui), "--to", g(t0 + 161.5 * ui)});
  const std::vector<std::string> base = {"wander", "--table", "duty.txt", "--signal", "vci",
                                         "--ui", g(ui), "--t0", g(t0)};
  auto with = [&](std::vector<std::string> more) {
    std::vector<std::string> a = base;
    a.insert(a.end(), more.begin(), more.end());
    return a;
  };
  FAILS(with({"--from", g(from), "--to", "1e-6"}));   // window outside the data
  FAILS(with({"--from", g(to), "--to", g(from)}));    // empty window
  FAILS(with({"--from", g(from)}));                   // no --to
  FAILS({"wander", "--table", "duty.txt", "--signal", "vcq", "--ui", g(ui), "--t0", g(t0),
         "--from", g(from), "--to", g(to)});          // missing column
  for (const std::string u : {"0", "-1e-10", "100ps"})
    FAILS({"wander", "--table", "duty.txt", "--signal", "vci", "--ui", u, "--t0", g(t0),
           "--from", g(from), "--to", g(to)});
  write("flat.txt", table({"time", "vci"}, {{0, 1e-9, 2e-9}, {0.1, 0.1, 0.1}}));
  FAILS({"wander", "--table", "flat.txt", "--signal", "vci", "--ui", g(ui), "--t0", "0",
         "--from", "0", "--to", "2e-9"});             // no crossing
  write("garbled.txt", " time vci\n 0 -0.3\n 1e-9 abc\n 2e-9 0.3\n");
  FAILS({"wander", "--table", "garbled.txt", "--signal", "vci", "--ui", g(ui), "--t0", "0",
         "--from", "0", "--to", "2e-9"});
  write("header.txt", " time vci\n");
  FAILS({"wander", "--table", "header.txt", "--signal", "vci", "--ui", g(ui), "--t0", "0",
         "--from", "0", "--to", "2e-9"});
  FAILS({"wander", "--table", "no_such.txt", "--signal", "vci", "--ui", g(ui), "--t0", "0",
         "--from", "0", "--to", "2e-9"});
  FAILS(with({"--from", g(from), "--to", g(to), "--bogus", "1"}));
  return finish("meas.wander");
}
