// The tolerance trial's construction (run.hpp): PRBS31 stepped backwards (prbs31_back), the
// start register that puts the longest run of ones (31) or zeros (30) at a chosen bit, the SJ
// phase and parity of that bit (the steepest rise of the SJ displacement at phase 0, its
// steepest fall at 180 degrees), the grid of placed runs, a placed run's part (its stream holds
// the run at the intended bits and phase, its decided bits cover it), the search over the parts
// against a trial with known thresholds, and, on the bench tables, a placed run at the worst
// phase and parity that breaks the loop at 10 UIpp where it holds at 3 UIpp (the thresholds of
// such parts on these tables lie between 4.2 and 6.8 UIpp: "Model: no jitter tolerance at ss and
// ff", section "Attempt 4"), with the same outcomes when the trial checks for a certain failure
// every 200 bits (the default estimate's parts) in place of 2000. Garbled arguments throw.
// Usage: test_model_trial CASES_DIR
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "check.hpp"
#include "locked_setup.hpp"
#include "run.hpp"

using namespace harx::model;

namespace {

std::vector<int> bits_of(const DataSource::Config& c, long n) {
  DataSource src(c);
  std::vector<int> b;
  for (long k = 0; k < n; ++k) b.push_back(src.next().value);
  return b;
}

// The SJ displacement of bit k (s), as DataSource puts it.
double sj_disp(const DataSource& src, long k) {
  return src.det_start(k) - static_cast<double>(k) * src.ui_data() - src.config().t0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) return 2;
  const Blocks b = read_blocks(argv[1]);

  // ---- prbs31_back inverts prbs_step's register update ----
  for (std::uint32_t r : {1u, 2u, 0x12345678u, 0x7fffffffu, 0x40000000u, 0x5a5a5a5au & 0x7fffffffu}) {
    std::uint32_t x = r;
    prbs_step(31, x);
    CHECK(prbs31_back(x) == r);
  }
  CHECK(throws<std::invalid_argument>([] { prbs31_back(0); }));
  CHECK(throws<std::invalid_argument>([] { prbs31_back(0x80000000u); }));
  // The all-ones register comes 262,142 steps before 0x40000000 (run.hpp).
  {
    std::uint32_t x = kPrbs31AllOnes;
    long n = 0;
    while (x != kPrbs31Zeros30 && n < 300000) {
      prbs_step(31, x);
      ++n;
    }
    CHECK(n == 262142);
  }

  // ---- the start register puts the run at the intended bits ----
  for (const bool ones : {true, false}) {
    const long ke = 6001;
    const int L = prbs31_run_length(ones);
    CHECK(L == (ones ? 31 : 30));
    DataSource::Config c;
    c.prbs = 31;
    c.prbs_seed = prbs31_start_for_run(ones, ke);
    const std::vector<int> v = bits_of(c, ke + 200);
    const int val = ones ? 1 : 0;
    bool run_ok = true;
    for (long k = ke - L + 1; k <= ke; ++k) run_ok = run_ok && v[static_cast<std::size_t>(k)] == val;
    CHECK(run_ok);
    CHECK(v[static_cast<std::size_t>(ke - L)] == 1 - val);
    CHECK(v[static_cast<std::size_t>(ke + 1)] == 1 - val);
    // no other run of that length or longer in the stream
    int run = 0, longest = 0;
    long longest_end = -1;
    for (long k = 0; k < static_cast<long>(v.size()); ++k) {
      run = (k > 0 && v[static_cast<std::size_t>(k)] == v[static_cast<std::size_t>(k - 1)]) ? run + 1 : 1;
      if (run > longest) {
        longest = run;
        longest_end = k;
      }
    }
    CHECK(longest == L);
    CHECK(longest_end == ke);
  }
  CHECK(throws<std::invalid_argument>([] { prbs31_start_for_run(true, 29); }));

  // ---- phase and parity of the run's middle ----
  const double ppm = 100, sj = 4e6;
  DataSource::Config dc;
  dc.prbs = 31;
  dc.offset_ppm = ppm;
  dc.sj_hz = sj;
  dc.sj_uipp = 8;
  const DataSource probe(dc);
  const double td = probe.ui_data();
  const double per_bit = 2 * kPi * sj * td;  // SJ phase a bit
  for (const double deg : {0.0, 75.0, 180.0, 290.0}) {
    const double ph = deg * kPi / 180;
    for (const int parity : {-1, 0, 1}) {
      const long ke = run_end_at_phase(true, ph, 5000, sj, td, parity);
      const double mid = static_cast<double>(ke) - 15;
      double d = sj_phase(sj, td, mid) - ph;
      d -= 2 * kPi * std::round(d / (2 * kPi));
      CHECK(std::fabs(d) <= (parity < 0 ? 0.5 : 1.5) * per_bit + 1e-12);
      CHECK(mid >= 5000 - 1.5 && mid < 5000 + 1 / (sj * td) + 1.5);
      if (parity >= 0) CHECK((ke & 1L) == parity);
    }
  }
  // Phase 0 is the SJ displacement's steepest rise, 180 degrees its steepest fall: the slope
  // at the run's middle is +-(A/2) UI x 2 pi sj td a bit, the sign given by the phase.
  for (const double deg : {0.0, 180.0}) {
    const long ke = run_end_at_phase(true, deg * kPi / 180, 5000, sj, td);
    const long mid = ke - 15;
    const double slope = 0.5 * (sj_disp(probe, mid + 1) - sj_disp(probe, mid - 1));
    const double top = 0.5 * dc.sj_uipp * kUi * per_bit;
    CHECK_NEAR(slope, deg == 0.0 ? top : -top, 0.01 * top);
  }
  // At 90 degrees the displacement is at its largest (the bits latest), at 270 its smallest.
  for (const double deg : {90.0, 270.0}) {
    const long ke = run_end_at_phase(false, deg * kPi / 180, 5000, sj, td);
    const double top = 0.5 * dc.sj_uipp * kUi;
    CHECK_NEAR(sj_disp(probe, ke - 14), deg == 90.0 ? top : -top, 0.01 * top);
  }
  CHECK(throws<std::invalid_argument>([&] { run_end_at_phase(true, 0, 5000, 0.0, td); }));
  CHECK(throws<std::invalid_argument>([&] { run_end_at_phase(true, 0, 5000, sj, td, 2); }));
  CHECK(throws<std::invalid_argument>([&] { run_end_at_phase(true, std::nan(""), 5000, sj, td); }));

  // ---- the grid ----
  {
    const std::vector<PlacedRun> g = placed_run_grid(24);
    CHECK(g.size() == 96);
    std::map<std::string, int> seen;
    for (const auto& r : g) {
      const double deg = r.phase * 180 / kPi;
      CHECK(std::fabs(deg - 15 * std::round(deg / 15)) < 1e-9 && deg >= 0 && deg < 360);
      ++seen[std::to_string(std::lround(deg)) + (r.ones ? "1" : "0") + std::to_string(r.parity)];
    }
    CHECK(seen.size() == 96);
    CHECK(placed_run_grid(0).empty());
    CHECK(throws<std::invalid_argument>([] { placed_run_grid(-1); }));
  }

  // ---- a placed run's part ----
  TrialSetup ts = locked_setup(b, ppm, sj, 20200e-10);
  ts.link.data.rj = 0.7e-12;
  ts.link.data.seed = 3001;
  ts.link.ring.seed = 3002;
  ts.settle_bits = 20000;
  ts.bits = 500000;
  RunPlacement rp;  // 4000 settle, 1000 lead, 1000 tail
  const PlacedRun worst{true, 75 * kPi / 180, 0};
  long ke = -1;
  const TrialSetup part = placed_run_part(ts, rp, worst, 5, &ke);
  {
    CHECK(part.settle_bits == rp.settle);
    CHECK(part.mark_to == ke && part.mark_from == ke - 30);
    CHECK((ke & 1L) == 0);
    double d = sj_phase(sj, td, static_cast<double>(ke) - 15) - worst.phase;
    d -= 2 * kPi * std::round(d / (2 * kPi));
    CHECK(std::fabs(d) <= 1.5 * per_bit);
    CHECK(ke - 15 >= rp.settle + rp.lead - 2);
    CHECK(part.bits == ke + rp.tail - rp.settle + static_cast<long>(std::ceil(ts.t_eye / td)));
    CHECK(part.link.data.seed != ts.link.data.seed && part.link.ring.seed != ts.link.ring.seed);
    const std::vector<int> v = bits_of(part.link.data, ke + 2);
    bool run_ok = v[static_cast<std::size_t>(ke - 31)] == 0 && v[static_cast<std::size_t>(ke + 1)] == 0;
    for (long k = ke - 30; k <= ke; ++k) run_ok = run_ok && v[static_cast<std::size_t>(k)] == 1;
    CHECK(run_ok);
    // another index gives other noise seeds
    const TrialSetup other = placed_run_part(ts, rp, worst, 6);
    CHECK(other.link.data.seed != part.link.data.seed);
    TrialSetup p7 = ts;
    p7.link.data.prbs = 7;
    CHECK(throws<std::invalid_argument>([&] { placed_run_part(p7, rp, worst, 0); }));
    RunPlacement bad = rp;
    bad.tail = -1;
    CHECK(throws<std::invalid_argument>([&] { placed_run_part(ts, bad, worst, 0); }));
  }

  // ---- the search over parts, against a trial with known thresholds ----
  {
    // Each part is known by its mark_from: pass iff A <= its threshold.
    auto mk = [](long id) {
      TrialSetup t;
      t.mark_from = t.mark_to = id;
      return t;
    };
    std::map<long, double> thr;
    const TrialFn fake = [&](const TrialSetup& t, double a) {
      TrialResult r;
      r.pass = a <= thr.at(t.mark_from);
      r.bits = 1;
      return r;
    };
    const std::vector<TrialSetup> parts{mk(0), mk(1), mk(2), mk(3)};
    const double res = 64.0 / 1024;
    thr = {{0, 20}, {1, 7.3}, {2, 3.1}, {3, 5.0}};
    SearchResult r = tolerance_search(parts, 64, 10, fake);
    CHECK(r.figure <= 3.1 && r.figure > 3.1 - res);
    CHECK(r.worst == 2 && !r.at_top && r.fail_at > 3.1 && r.fail_at <= r.figure + res + 1e-12);
    thr = {{0, 2.0}, {1, 7.3}, {2, 3.1}, {3, 5.0}};  // the stretch the worst
    r = tolerance_search(parts, 64, 10, fake);
    CHECK(r.figure <= 2.0 && r.figure > 2.0 - res && r.worst == 0);
    thr = {{0, 100}, {1, 100}, {2, 100}, {3, 100}};
    r = tolerance_search(parts, 64, 10, fake);
    CHECK(r.at_top && r.figure == 64 && r.worst == -1);
    thr = {{0, -1}, {1, 100}, {2, 100}, {3, 100}};  // the stretch fails without SJ
    r = tolerance_search(parts, 64, 10, fake);
    CHECK(r.figure == 0 && r.worst == 0 && r.trials == 1);
    thr = {{0, 100}, {1, 100}, {2, -1}, {3, 100}};  // a placed run fails without SJ
    r = tolerance_search(parts, 64, 10, fake);
    CHECK(r.figure == 0 && r.worst == 2 && r.fail_at == 0);
    CHECK(throws<std::invalid_argument>([&] { tolerance_search({}, 64, 10, fake); }));
    CHECK(throws<std::invalid_argument>([&] { tolerance_search(parts, 0, 10, fake); }));
    CHECK(throws<std::invalid_argument>([&] { tolerance_search(parts, 64, 0, fake); }));
  }

  // ---- on the bench tables: the part's decisions cover the run, which breaks the loop ----
  {
    const TrialResult t0 = tolerance_trial(b, part, 0.0);
    CHECK(t0.pass && t0.slips == 0 && t0.marked == 31);
    const TrialResult t3 = tolerance_trial(b, part, 3.0);
    CHECK(t3.pass && t3.marked == 31);
    const TrialResult t10 = tolerance_trial(b, part, 10.0);
    CHECK(!t10.pass && t10.slips > 0);
    // the first bad bit lies after the run, within the stretch of few transitions behind it
    CHECK(t10.first_bad_k > ke && t10.first_bad_k < ke + 600);
    std::printf("placed run of 31 ones at 75 deg, last bit %ld: A 0 / 3 / 10 UIpp: pass %d / %d / %d, "
                "slips %ld / %ld / %ld, first bad bit %ld after the run\n",
                ke, t0.pass, t3.pass, t10.pass, t0.slips, t3.slips, t10.slips, t10.first_bad_k - ke);
    // Checked for a certain failure every 200 bits (the default estimate's parts) in place of
    // 2000: the same outcomes, the failing trial stopped sooner.
    TrialSetup quick = part;
    quick.check_bits = 200;
    const TrialResult q3 = tolerance_trial(b, quick, 3.0), q10 = tolerance_trial(b, quick, 10.0);
    CHECK(q3.pass && q3.marked == 31 && q3.slips == 0);
    CHECK(!q10.pass && q10.slips > 0 && q10.first_bad_k == t10.first_bad_k && q10.bits < t10.bits);
    std::printf("checked every 200 bits: A 3 / 10 UIpp: pass %d / %d, the failing trial stopped after %ld "
                "decided bits (%ld with checks every 2000)\n", q3.pass, q10.pass, q10.bits, t10.bits);
    quick.check_bits = 0;
    CHECK(throws<std::invalid_argument>([&] { tolerance_trial(b, quick, 0.0); }));
    // the same bits without the run placed (the stretch's own register, same count) hold at 10
    TrialSetup plain = part;
    plain.link.data.prbs_seed = 2;
    plain.mark_from = plain.mark_to = -1;
    const TrialResult tp = tolerance_trial(b, plain, 10.0);
    CHECK(tp.pass);
  }
  return finish("model.trial");
}
