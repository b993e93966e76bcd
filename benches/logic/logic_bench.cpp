// harx-logic-bench: the logic's self-checking bench. The Verilated harx_ctrl (rtl/) closes its
// loops around the C++ link model (model/link.hpp) fed by the model tables written for this
// bench (tests/cases/model/: a plausible typical slice, not a block run), and each case checks
// what docs/logic.md and docs/registers.md say the logic does, through its pins and its
// register bus:
//   lock_band_0 .. lock_band_7   lock from every start band (CTRL.start_band written after
//                                reset): locked within the bound, STATUS LOCKED with lock and
//                                pd_en, hand-over within 1000 ppm, the ring at the data's rate,
//                                the checker in sync with no new error
//   lock_plus_100ppm, lock_minus_100ppm
//                                the same at +-100 ppm of data rate; the ring then follows
//                                the data (its frequency 5 GHz x (1 +- 1e-4))
//   loss_of_lock                 every band's frequency up 5 % while locked: lock drops,
//                                STATUS passes through BAND, lock returns, TRIM counts one loss
//   cal_fail_slow, cal_fail_fast, cal_fail_dead
//                                bands that cannot reach the target (all 40 % slow, all 60 %
//                                fast, no oscillation): cal_fail within the time-out, no lock,
//                                STATUS CAL_FAIL with pd_en 0 and vctl_preset 1, still there
//                                20 us on (no hang, no retry), left on a write to CTRL
//   prbs7_errors, prbs31_errors  errors injected into the recovered bits, counted exactly in
//                                ERRORS; BITS grows by the bits checked; CTRL.clear zeroes both
//   checker_wrong_pattern        PRBS7 data, PRBS31 checker: never in sync, nothing counted
//   band_count                   the first band count reads N = W_BAND f_ring / 5 GHz within one
//   forced_band                  CTRL.force_band: the band stays the forced one through lock
//   loop_open                    CTRL.loop_mode = open: no hand-over, no lock
//   idle                         CTRL.enable = 0: STATUS IDLE, the ring runs, no lock
//   registers                    ID, an unmapped address reads 0 and ignores a write, CTRL
//                                reads back, COUNT's window is W_LOCK once locked
// Each check prints a line `# CASE: WHAT: ok` or `# CASE: WHAT: FAIL (...)`; the bench closes
// with `failures = N` (failed checks) and `cases = N`. It exits 0 when every case ran (whatever
// their checks gave) and 1 when it could not run (a missing table, an exception).
//
// Usage: harx-logic-bench --cases DIR [--case NAME]
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "link.hpp"
#include "run.hpp"

using namespace harx::model;

namespace {

constexpr long kBoundCycles = 12500;  // 80 us: twice the specification's 40 us
constexpr double kUs = 1e-6;

struct Bench {
  Blocks blocks;
  long checks = 0, failures = 0, cases = 0;
  std::string name;
  void check(bool ok, const std::string& what, const std::string& detail = "") {
    ++checks;
    if (!ok) ++failures;
    std::cout << "# " << name << ": " << what << ": " << (ok ? "ok" : "FAIL") << (detail.empty() ? "" : " (" + detail + ")")
              << "\n";
  }
  void note(const std::string& s) { std::cout << "# " << name << ": " << s << "\n"; }
};

std::string fmt(double x, int d = 4) {
  char b[64];
  std::snprintf(b, sizeof b, "%.*g", d, x);
  return b;
}

LinkConfig config(int prbs, double offset_ppm, std::uint64_t seed) {
  LinkConfig c;
  c.vdd = 1.2;
  c.data.prbs = prbs;
  c.data.prbs_seed = 2;
  c.data.offset_ppm = offset_ppm;
  c.data.rj = 0.7e-12;
  c.data.seed = 7001 + 2 * seed;
  c.ring.ripple_vpp = 0.025;
  c.ring.ripple_hz = 10e6;
  c.ring.stage_jitter = 30e-15;
  c.ring.seed = 7002 + 2 * seed;
  return c;
}

// Runs until pred() holds or `cycles` clk_ref cycles pass; true when it held.
bool run_until(Link& L, const std::function<bool()>& pred, long cycles) {
  const double t_end = L.now() + cycles * kRefPeriod;
  while (L.now() < t_end) {
    if (pred()) return true;
    L.run_to(std::min(t_end, L.now() + kRefPeriod));
  }
  return pred();
}

double trim_error_ppm(const Link::Handover& h) { return std::fabs(h.f / kRingTarget - 1) * 1e6; }

// Lock from reset at start band sb and the checks of a locked slice.
void check_locked_slice(Bench& B, Link& L, const TrainResult& r, double offset_ppm, int prbs31) {
  B.check(r.locked, "locks within " + std::to_string(kBoundCycles) + " cycles of clk_ref",
          r.locked ? "lock after " + fmt(r.lock_s / kUs) + " us" : "no lock");
  if (!r.locked) return;
  B.check(!r.handovers.empty() && trim_error_ppm(r.handovers.back()) <= 1000,
          "hand-over within 1000 ppm of 5 GHz",
          r.handovers.empty() ? "no hand-over" : fmt(trim_error_ppm(r.handovers.back())) + " ppm");
  const std::uint32_t st = L.read(harx::model::reg::kStatus);
  B.check(reg::status_state(st) == reg::LOCKED && reg::status_lock(st) && ((st >> 10) & 1) &&
              !reg::status_cal_fail(st),
          "STATUS: LOCKED, lock, pd_en, no cal_fail", "STATUS 0x" + [&] {
            std::ostringstream s;
            s << std::hex << st;
            return s.str();
          }());
  const std::uint32_t tr = L.read(reg::kTrim);
  B.check(((tr >> 16) & 0xff) <= 48, "at most TRIM_MAX = 48 trim counts",
          std::to_string((tr >> 16) & 0xff) + " counts, " + std::to_string(tr & 0xffff) + " pulses");
  // The phase loop follows the data: the ring's mean frequency over 4 us after 2 us more.
  L.run_to(L.now() + 2 * kUs);
  const long e0 = L.divider().i_edges();
  const double t0 = L.now();
  L.run_to(t0 + 4 * kUs);
  const double f = (L.divider().i_edges() - e0) / (L.now() - t0);
  const double want = kRingTarget * (1 + offset_ppm * 1e-6);
  B.check(std::fabs(f / want - 1) < 20e-6, "the ring follows the data (within 20 ppm)",
          fmt(f * 1e-9, 9) + " GHz against " + fmt(want * 1e-9, 9));
  // The checker: in sync, and no new error over 4 us once locked (what it counted while the
  // slice trained, with the ring off the data's rate, stays in ERRORS).
  const bool sync = run_until(L, [&] { return reg::status_sync(L.read(reg::kStatus)) == 1; }, 1000);
  const std::uint32_t ea = L.read(reg::kErrors), ba = L.read(reg::kBits);
  L.run_to(L.now() + 4 * kUs);
  const std::uint32_t eb = L.read(reg::kErrors), bb = L.read(reg::kBits);
  B.check(sync && eb == ea && bb - ba > 30000,
          std::string("the PRBS") + (prbs31 ? "31" : "7") + " checker in sync, no error in 4 us",
          std::to_string(eb - ea) + " errors in " + std::to_string(bb - ba) + " bits");
}

void case_lock_band(Bench& B, int sb) {
  Link L(B.blocks, config(7, 0, 10 + sb));
  const TrainResult r = train(L, reg::ctrl_word(sb, 0), kBoundCycles, nullptr);
  check_locked_slice(B, L, r, 0, 0);
}

void case_lock_offset(Bench& B, double ppm) {
  Link L(B.blocks, config(31, ppm, ppm > 0 ? 30 : 31));
  const TrainResult r = train(L, reg::ctrl_word(3, 1), kBoundCycles, nullptr);
  check_locked_slice(B, L, r, ppm, 1);
}

void case_loss_of_lock(Bench& B) {
  Link L(B.blocks, config(7, 100, 40));
  const TrainResult r = train(L, reg::ctrl_word(3, 0), kBoundCycles, nullptr);
  B.check(r.locked, "locks before the shift");
  if (!r.locked) return;
  L.run_to(L.now() + 2 * kUs);
  const int band0 = L.outputs().band;
  L.ring().set_scale(1.05);
  B.note("every band's frequency up 5 % at " + fmt(L.now() / kUs) + " us (band " + std::to_string(band0) + ")");
  bool saw_band = false;
  const bool dropped = run_until(L, [&] {
    const std::uint32_t st = L.read(reg::kStatus);
    if (reg::status_state(st) == reg::BAND) saw_band = true;
    return !reg::status_lock(st);
  }, 3000);
  B.check(dropped, "lock drops within 3000 cycles");
  const bool back = run_until(L, [&] {
    const std::uint32_t st = L.read(reg::kStatus);
    if (reg::status_state(st) == reg::BAND) saw_band = true;
    return reg::status_lock(st) == 1;
  }, kBoundCycles);
  B.check(saw_band, "the band search runs again (STATUS BAND seen)");
  B.check(back, "lock returns", back ? "band " + std::to_string(L.outputs().band) : "no");
  const std::uint32_t tr = L.read(reg::kTrim);
  B.check((tr >> 24) == 1, "TRIM counts one loss of lock", std::to_string(tr >> 24));
  B.check(L.handovers().size() >= 2 && trim_error_ppm(L.handovers().back()) <= 1000,
          "the second hand-over within 1000 ppm",
          L.handovers().size() >= 2 ? fmt(trim_error_ppm(L.handovers().back())) + " ppm" : "none");
}

void case_cal_fail(Bench& B, double scale) {
  Link L(B.blocks, config(7, 0, 50));
  L.ring().set_scale(scale);
  start_logic(L, reg::ctrl_word(3, 0));
  const bool failed = run_until(L, [&] { return L.outputs().cal_fail == 1; }, 2500);
  B.check(failed, "cal_fail within 2500 cycles (16 us)",
          failed ? "at " + fmt((L.cal_fail_time() - L.reset_release_time()) / kUs) + " us" : "no");
  std::uint32_t st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::CAL_FAIL && reg::status_cal_fail(st) && !((st >> 10) & 1) &&
              ((st >> 11) & 1),
          "STATUS: CAL_FAIL, cal_fail, pd_en 0, vctl_preset 1");
  L.run_to(L.now() + 20 * kUs);
  st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::CAL_FAIL && L.lock_rises().empty() && L.handovers().empty(),
          "still CAL_FAIL 20 us on, never locked or handed over");
  L.write(reg::kCtrl, reg::ctrl_word(3, 0));
  L.run_to(L.now() + 4 * kRefPeriod);
  B.check(reg::status_state(L.read(reg::kStatus)) != reg::CAL_FAIL, "a write to CTRL restarts it");
}

void case_prbs_errors(Bench& B, int prbs) {
  const int p31 = prbs == 31 ? 1 : 0;
  Link L(B.blocks, config(prbs, 0, 60 + prbs));
  const TrainResult r = train(L, reg::ctrl_word(3, p31), kBoundCycles, nullptr);
  B.check(r.locked, "locks");
  if (!r.locked) return;
  const bool sync = run_until(L, [&] { return reg::status_sync(L.read(reg::kStatus)) == 1; }, 1000);
  B.check(sync, "the checker comes into sync");
  L.run_to(L.now() + 1 * kUs);
  const std::uint32_t ea = L.read(reg::kErrors);
  L.run_to(L.now() + 2 * kUs);
  const std::uint32_t e0 = L.read(reg::kErrors), b0 = L.read(reg::kBits);
  B.check(e0 == ea, "no new error over 2 us before the injection", std::to_string(e0 - ea));
  const int k = 25;
  const long first = L.deser().bits() + 5000;
  for (int i = 0; i < k; ++i) L.deser().flip_bit(first + 997L * i);
  const double t0 = L.now();
  L.run_to(t0 + (5000 + 997.0 * k) * kUi + 3 * kUs);
  const std::uint32_t e1 = L.read(reg::kErrors), b1 = L.read(reg::kBits);
  const double elapsed = (L.now() - t0) / kUi;
  B.check(L.deser().flipped() == k, "the " + std::to_string(k) + " flips were made",
          std::to_string(L.deser().flipped()));
  B.check(static_cast<long>(e1 - e0) == k, std::to_string(k) + " isolated errors counted exactly",
          std::to_string(e1 - e0) + " counted");
  B.check(std::fabs(static_cast<double>(b1 - b0) - elapsed) < 1024, "BITS grows by the bits checked",
          std::to_string(b1 - b0) + " against " + fmt(elapsed, 7) + " bits elapsed");
  // CTRL.clear (a write to CTRL, so the sequence restarts too): read 16 cycles on, BITS holds
  // at most those cycles' bits and ERRORS less than the 256 that drop the checker out of sync
  // (the restart moves the band at once, so the checker may count a few words of garbage).
  L.write(reg::kCtrl, reg::ctrl_word(3, p31, reg::kAuto, 1, 0, 0, 1));
  L.run_to(L.now() + 16 * kRefPeriod);
  const std::uint32_t e2 = L.read(reg::kErrors), b2 = L.read(reg::kBits);
  B.check(e2 < 256 && e2 < e1 && b2 < 2048, "CTRL.clear zeroes ERRORS and BITS",
          std::to_string(e2) + " errors (" + std::to_string(e1) + " before), " + std::to_string(b2) +
              " bits 16 cycles on");
  B.check((L.read(reg::kCtrl) >> 11 & 1) == 0, "CTRL.clear reads 0");
}

void case_wrong_pattern(Bench& B) {
  Link L(B.blocks, config(7, 0, 70));
  const TrainResult r = train(L, reg::ctrl_word(3, 1), kBoundCycles, nullptr);
  B.check(r.locked, "locks");
  L.run_to(L.now() + 5 * kUs);
  const std::uint32_t st = L.read(reg::kStatus);
  B.check(!reg::status_sync(st), "the PRBS31 checker never syncs on PRBS7");
  B.check(L.read(reg::kErrors) == 0 && L.read(reg::kBits) == 0, "nothing counted out of sync");
}

// harx_seq's band window W_BAND (clk_ref cycles).
constexpr unsigned kWBand = 64;

void case_band_count(Bench& B) {
  Link L(B.blocks, config(7, 0, 80));
  start_logic(L, reg::ctrl_word(3, 0));
  std::uint32_t cn = 0;
  const bool got = run_until(L, [&] {
    cn = L.read(reg::kCount);
    return reg::count_w(cn) == kWBand;
  }, 2000);
  // The first count is at start band 3 with vctl preset to vdd.
  Ring rg(B.blocks.tuning, Ring::Config{});
  const double f = rg.tuned(3, 1.2);
  const double want = kWBand * f / kRingTarget;
  B.check(got && std::fabs(reg::count_n(cn) - want) <= 1.0,
          "the first band count: N = W_BAND f / 5 GHz within one edge",
          "N = " + std::to_string(reg::count_n(cn)) + ", f " + fmt(f * 1e-9) + " GHz gives " + fmt(want));
}

void case_forced_band(Bench& B) {
  Link L(B.blocks, config(7, 0, 90));
  const TrainResult r = train(L, reg::ctrl_word(3, 0, reg::kAuto, 1, 1, 5), kBoundCycles, nullptr);
  B.check(r.locked && r.band == 5, "locks in the forced band 5", "band " + std::to_string(r.band));
  bool all5 = !r.handovers.empty();
  for (const auto& h : r.handovers) all5 = all5 && h.band == 5;
  B.check(all5, "every hand-over in band 5");
}

void case_loop_open(Bench& B) {
  Link L(B.blocks, config(7, 0, 100));
  start_logic(L, reg::ctrl_word(3, 0, reg::kOpen));
  L.run_to(60 * kUs);
  B.check(L.handovers().empty() && L.lock_rises().empty(), "no hand-over and no lock in 60 us");
  const std::uint32_t tr = L.read(reg::kTrim);
  B.check(((tr >> 16) & 0xff) > 0, "it trims", std::to_string((tr >> 16) & 0xff) + " counts");
}

void case_idle(Bench& B) {
  Link L(B.blocks, config(7, 0, 110));
  start_logic(L, reg::ctrl_word(3, 0, reg::kAuto, 0));
  L.run_to(10 * kUs);
  const std::uint32_t st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::IDLE, "STATUS IDLE", std::to_string(reg::status_state(st)));
  B.check(L.outputs().ring_en == 1 && L.lock_rises().empty() && L.handovers().empty(),
          "ring_en 1, no hand-over, no lock");
}

void case_registers(Bench& B) {
  Link L(B.blocks, config(7, 0, 120));
  const std::uint32_t cw = reg::ctrl_word(3, 0);
  const TrainResult r = train(L, cw, kBoundCycles, nullptr);
  B.check(L.read(reg::kId) == reg::kIdValue, "ID reads 0x48525801");
  B.check(L.read(0x3f) == 0, "an unmapped address reads 0");
  L.write(0x3f, 0xffffffffu);
  L.run_to(L.now() + 2 * kRefPeriod);
  B.check(L.read(0x3f) == 0 && L.read(reg::kCtrl) == cw, "a write to it changes nothing");
  B.check(L.lock_rises().size() == 1 && L.outputs().lock == 1, "and does not restart the sequence");
  if (r.locked) {
    L.run_to(L.now() + 4 * kUs);
    const std::uint32_t cn = L.read(reg::kCount);
    B.check(reg::count_w(cn) == 256 && std::abs(reg::count_n(cn) - 256) <= 2,
            "COUNT once locked: W = 256, N within 2",
            "N " + std::to_string(reg::count_n(cn)) + ", W " + std::to_string(reg::count_w(cn)));
  } else {
    B.check(false, "locks");
  }
}

int run(int argc, char** argv) {
  std::string dir, only;
  for (int k = 1; k < argc; ++k) {
    const std::string a = argv[k];
    if ((a == "--cases" || a == "--case") && k + 1 < argc) {
      (a == "--cases" ? dir : only) = argv[++k];
    } else {
      std::cerr << "harx-logic-bench: usage: harx-logic-bench --cases DIR [--case NAME]\n";
      return 2;
    }
  }
  if (dir.empty()) {
    std::cerr << "harx-logic-bench: --cases DIR is required\n";
    return 2;
  }
  Bench B;
  B.blocks = read_blocks(dir);
  std::vector<std::pair<std::string, std::function<void()>>> cases;
  for (int sb = 0; sb < kBands; ++sb)
    cases.push_back({"lock_band_" + std::to_string(sb), [&B, sb] { case_lock_band(B, sb); }});
  cases.push_back({"lock_plus_100ppm", [&] { case_lock_offset(B, 100); }});
  cases.push_back({"lock_minus_100ppm", [&] { case_lock_offset(B, -100); }});
  cases.push_back({"loss_of_lock", [&] { case_loss_of_lock(B); }});
  cases.push_back({"cal_fail_slow", [&] { case_cal_fail(B, 0.6); }});
  cases.push_back({"cal_fail_fast", [&] { case_cal_fail(B, 1.6); }});
  cases.push_back({"cal_fail_dead", [&] { case_cal_fail(B, 0.0); }});
  cases.push_back({"prbs7_errors", [&] { case_prbs_errors(B, 7); }});
  cases.push_back({"prbs31_errors", [&] { case_prbs_errors(B, 31); }});
  cases.push_back({"checker_wrong_pattern", [&] { case_wrong_pattern(B); }});
  cases.push_back({"band_count", [&] { case_band_count(B); }});
  cases.push_back({"forced_band", [&] { case_forced_band(B); }});
  cases.push_back({"loop_open", [&] { case_loop_open(B); }});
  cases.push_back({"idle", [&] { case_idle(B); }});
  cases.push_back({"registers", [&] { case_registers(B); }});
  bool found = only.empty();
  for (auto& c : cases) {
    if (!only.empty() && c.first != only) continue;
    found = true;
    B.name = c.first;
    const long f0 = B.failures;
    c.second();
    ++B.cases;
    B.note(B.failures == f0 ? "passed" : "FAILED");
  }
  if (!found) {
    std::cerr << "harx-logic-bench: no case " << only << "\n";
    return 2;
  }
  std::cout << "checks = " << B.checks << "\n";
  std::cout << "failures = " << B.failures << "\n";
  std::cout << "cases = " << B.cases << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const std::exception& e) {
    std::cerr << "harx-logic-bench: error: " << e.what() << "\n";
    return 1;
  }
}
