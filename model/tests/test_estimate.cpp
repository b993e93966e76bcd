// The tolerance estimate's known-answer test: on the bench tables (tests/cases/model), the
// link locked at +100 ppm with the ring's jitter and 25 mVpp of ripple, no SJ, the data's
// random jitter raised until the model's own decisions err at 1e-3 to 1e-5; the estimate
// (tolerance_trial's mean per-bit probability, from the margins to the noise-free crossings
// and the data's RJ alone) must agree with the counted rate within a factor of 2 in each case.
// The estimate knows nothing of the decisions: a margin off by a factor of 2, a sign slip
// (margins measured the wrong way), the ring's jitter counted again or the RJ left out moves it
// by far more than 2 at these rates (test_analysis checks the margins themselves exactly).
// Usage: test_model_estimate CASES_DIR [scan]   (scan: the rate over a range of RJ, printed)
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "check.hpp"
#include "locked_setup.hpp"
#include "run.hpp"

using namespace harx::model;

int main(int argc, char** argv) {
  if (argc < 2) return 2;
  const Blocks b = read_blocks(argv[1]);
  const bool scan = argc > 2 && std::string(argv[2]) == "scan";
  const double ppm = 100;
  TrialSetup ts = locked_setup(b, ppm, 4e6, 5200e-10);
  ts.settle_bits = 20000;
  ts.stop_when_failed = false;  // every case runs its whole count
  struct Case {
    double rj_ps;
    long bits;
    unsigned seed;
  };
  std::vector<Case> cases;
  if (scan)
    for (double r : {6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 14.0}) cases.push_back({r, 200000, 1});
  else
    cases = {{12.0, 300000, 1}, {10.0, 1200000, 2}};
  int above = 0, below = 0;
  for (const Case& c : cases) {
    ts.link.data.rj = c.rj_ps * 1e-12;
    ts.link.data.seed = 9001 + 2 * c.seed;
    ts.link.ring.seed = 9002 + 2 * c.seed;
    ts.bits = c.bits;
    const TrialResult r = tolerance_trial(b, ts, 0.0);
    const double counted = static_cast<double>(r.errors) / static_cast<double>(r.bits);
    const double ratio = counted > 0 ? r.ber / counted : 0;
    std::printf("rj %.1f ps: %ld bits, %ld decision errors (%.3g), estimate %.3g (%.1f errors), "
                "ratio %.3f, %ld slips, sampling phase %.3f to %.3f UI\n",
                c.rj_ps, r.bits, r.errors, counted, r.ber, r.ber * static_cast<double>(r.bits), ratio,
                r.slips, r.x_lo / 1e-10, r.x_hi / 1e-10);
    if (scan) continue;
    CHECK(r.slips == 0);
    CHECK(counted >= 1e-5 && counted <= 1e-3);
    CHECK(ratio >= 0.5 && ratio <= 2.0);
    (counted >= 1e-4 ? above : below)++;
  }
  // garbled set-ups fail
  {
    TrialSetup bad = ts;
    bad.bits = 0;
    CHECK(throws<std::invalid_argument>([&] { tolerance_trial(b, bad, 0.0); }));
    bad = ts;
    bad.t_eye = std::nan("");
    CHECK(throws<std::invalid_argument>([&] { tolerance_trial(b, bad, 0.0); }));
    CHECK(throws<std::invalid_argument>([&] { tolerance_trial(b, ts, -1.0); }));
    bad = ts;
    bad.link.data.rj = -1e-12;
    CHECK(throws<std::invalid_argument>([&] { tolerance_trial(b, bad, 0.0); }));
  }
  if (!scan) {
    CHECK(above >= 1);  // a case with the counted rate above 1e-4 and one below
    CHECK(below >= 1);
  }
  return finish("model.estimate");
}
