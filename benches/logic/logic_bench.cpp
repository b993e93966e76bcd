// harx-logic-bench: the logic's self-checking bench. The Verilated harx_ctrl (rtl/) closes its
// loops around the C++ link model (model/link.hpp) fed by the model tables of each corner given
// (tests/cases/model_tt, model_ss, model_ff: the block runs of the committed circuits, written
// by tools/logic_tables.sh, with corner.txt for the corner's vdd and stimulus), and each case
// checks what docs/logic.md and docs/registers.md say the logic does, through its pins and its
// register bus. Every case runs on every corner's tables and is named CORNER.CASE:
//   lock_band_0 .. lock_band_7   lock from every start band (CTRL.start_band written after
//                                reset): locked within the specification's 40 us of the
//                                reset's release, STATUS LOCKED with lock and pd_en, hand-over
//                                within 1000 ppm, the ring at the data's rate, the checker in
//                                sync with no new error
//   lock_plus_100ppm, lock_minus_100ppm
//                                the same at +-100 ppm of data rate; the ring then follows
//                                the data (its frequency 5 GHz x (1 +- 1e-4))
//   trim_step_480 .. trim_step_1600
//                                the trim's accuracy at every pulse step the corners give (677
//                                to 1689 ppm at their hand-overs, docs/notes/logic-trim-step-
//                                range.md): the charge pump's trim steps scaled (their up /
//                                down ratio kept) so that, at the band and vctl where this
//                                corner hands over from the same start band, the smaller of
//                                the up and down steps moves the ring 480, 560 or 800 ppm, or
//                                the larger 1000, 1200 or 1600 ppm (both steps then inside 480
//                                to 1600 ppm); from start bands 0 and 7: lock within 40 us,
//                                hand-over within 1000 ppm
//   loss_of_lock                 locked for 40 us (the time-out's LOCK_KEEP), then every band's
//                                frequency scaled so that the locked band cannot reach 5 GHz
//                                (its slowest point 5 % fast; in band 0 its fastest 5 % slow):
//                                lock drops, STATUS passes through BAND, lock returns within
//                                40 us, TRIM counts one loss, the second hand-over within
//                                1000 ppm
//   cal_fail_slow, cal_fail_fast, cal_fail_dead
//                                bands that cannot reach the target (every band scaled so that
//                                the fastest, band 7 at the preset, is 40 % slow, or the
//                                slowest, band 0, 60 % fast; no oscillation): cal_fail from the
//                                band search within
//                                2500 cycles, no lock, STATUS CAL_FAIL with pd_en 0 and
//                                vctl_preset 1, still there 20 us on, left on a write to CTRL
//   timeout_trim_dead            a slice that cannot train: the trim pulses move nothing (the
//                                pump's trim steps 0), so the trim never ends: cal_fail from the
//                                training's time-out, 40 us (TRAIN_CYCLES) after the restart,
//                                never locked, held 20 us, left on a write to CTRL
//   timeout_drag                 a phase loop that runs away (the pump's down current 0 while
//                                pd_en): every hand-over fails and the search runs again, and
//                                the retries are counted in the same time-out: cal_fail 40 us
//                                after the restart, during the retries after a hand-over, never
//                                locked
//   prbs7_errors, prbs31_errors  errors injected into the recovered bits, counted exactly in
//                                ERRORS; BITS grows by the bits checked; CTRL.clear zeroes both
//   checker_wrong_pattern        PRBS7 data, PRBS31 checker: never in sync, nothing counted
//   band_count                   the first band count reads N = W_BAND f_ring / 5 GHz within one
//                                edge, f_ring the start band's at the preset's vctl (vref)
//   forced_band                  CTRL.force_band with the band a free training locks in, from
//                                a start band 3 away: no search, every hand-over in that band
//   loop_open                    CTRL.loop_mode = open: no hand-over, no lock, no cal_fail in
//                                60 us
//   idle                         CTRL.enable = 0: STATUS IDLE, the ring runs, no lock
//   registers                    ID, an unmapped address reads 0 and ignores a write, CTRL
//                                reads back, COUNT's window is W_LOCK once locked, BITS read
//                                after ERRORS is the count of that ERRORS read
// Each check prints a line `# CORNER.CASE: WHAT: ok` or `# CORNER.CASE: WHAT: FAIL (...)`; the
// bench closes with `failures = N` (failed checks) and `cases = N` (cases run, over all
// corners). It exits 0 when every case ran (whatever their checks gave), 1 when it could not
// run (a missing or garbled table, an exception) and 2 on a bad command line.
//
// Usage: harx-logic-bench --cases DIR [--cases DIR ...] [--case NAME] [--trace]
//   (--trace: the start-band trainings print their state changes and counts; the corner's name is DIR's last component less a leading "model_"; NAME is a case's name
//   with or without its corner)
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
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

// The specification's 40 us lock budget in clk_ref cycles (6.4 ns): harx_seq's TRAIN_CYCLES.
constexpr long kBoundCycles = 6250;
constexpr double kUs = 1e-6;
constexpr double kBudget = kBoundCycles * kRefPeriod;  // 40 us

struct Corner {
  std::string name;
  Blocks blocks;
  double vdd = 0, ripple_vpp = 0, ripple_hz = 0, rj_ps = 0;
};

struct Bench {
  const Corner* corner = nullptr;
  long checks = 0, failures = 0, cases = 0;
  std::string name;
  void check(bool ok, const std::string& what, const std::string& detail = "") {
    ++checks;
    if (!ok) ++failures;
    std::cout << "# " << name << ": " << what << ": " << (ok ? "ok" : "FAIL") << (detail.empty() ? "" : " (" + detail + ")")
              << "\n";
  }
  void note(const std::string& s) { std::cout << "# " << name << ": " << s << "\n"; }
  const Blocks& blocks() const { return corner->blocks; }
};

std::string fmt(double x, int d = 4) {
  char b[64];
  std::snprintf(b, sizeof b, "%.*g", d, x);
  return b;
}

std::string hex(std::uint32_t v) {
  std::ostringstream s;
  s << "0x" << std::hex << v;
  return s.str();
}

Corner read_corner(const std::string& dir) {
  Corner c;
  std::string d = dir;
  while (d.size() > 1 && d.back() == '/') d.pop_back();
  const auto slash = d.find_last_of('/');
  c.name = slash == std::string::npos ? d : d.substr(slash + 1);
  if (c.name.rfind("model_", 0) == 0) c.name = c.name.substr(6);
  if (c.name.empty()) throw std::runtime_error("no corner name in '" + dir + "'");
  c.blocks = read_blocks(d);
  const KeyFile k = KeyFile::read(d + "/corner.txt");
  c.vdd = k.get("vdd_v");
  c.ripple_vpp = k.get("ripple_vpp");
  c.ripple_hz = k.get("ripple_hz");
  c.rj_ps = k.get("rj_ps");
  if (!(c.vdd > 0.9 && c.vdd < 1.5) || !(c.ripple_vpp >= 0) || !(c.ripple_hz > 0) || !(c.rj_ps >= 0))
    throw std::runtime_error(d + "/corner.txt: vdd_v, ripple_vpp, ripple_hz or rj_ps out of range");
  return c;
}

LinkConfig config(const Bench& B, int prbs, double offset_ppm, std::uint64_t seed) {
  LinkConfig c;
  c.vdd = B.corner->vdd;
  c.data.prbs = prbs;
  c.data.prbs_seed = 2;
  c.data.offset_ppm = offset_ppm;
  c.data.rj = B.corner->rj_ps * 1e-12;
  c.data.seed = 7001 + 2 * seed;
  c.ring.ripple_vpp = B.corner->ripple_vpp;
  c.ring.ripple_hz = B.corner->ripple_hz;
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

// --trace: every training prints its state changes and counts (a diagnosis aid; no check
// reads it).
bool g_trace = false;

TrainResult train_traced(Link& L, std::uint32_t ctrl) {
  if (!g_trace) return train(L, ctrl, kBoundCycles, nullptr);
  std::uint32_t last_st = 0xffffffffu, last_cn = 0xffffffffu;
  const TraceFn fn = [&](double t, std::uint32_t st, std::uint32_t cn, double vctl) {
    // every STATUS change but the checker's sync
    if ((st & ~HARX_STATUS_CHK_SYNC_MASK) != (last_st & ~HARX_STATUS_CHK_SYNC_MASK) || cn != last_cn ||
        std::getenv("HARX_TRACE_ALL"))
      std::cout << "#   trace " << fmt(t / kUs, 6) << " us: state " << reg::status_state(st) << " band "
                << reg::status_band(st) << " N " << reg::count_n(cn) << " W " << reg::count_w(cn) << " vctl "
                << fmt(vctl, 6) << " f " << fmt(L.ring().tuned(reg::status_band(st), vctl) * 1e-9, 7) << " GHz\n";
    last_st = st;
    last_cn = cn;
  };
  return train(L, ctrl, kBoundCycles, &fn);
}

double trim_error_ppm(const Link::Handover& h) { return std::fabs(h.f / kRingTarget - 1) * 1e6; }

// The lock's figures that every locking case checks.
void check_lock(Bench& B, const Link& L, const TrainResult& r) {
  B.check(r.locked && r.lock_s <= kBudget, "locks within 40 us (" + std::to_string(kBoundCycles) + " cycles of clk_ref)",
          r.locked ? "lock after " + fmt(r.lock_s / kUs) + " us" : "no lock");
  B.check(!r.handovers.empty() && trim_error_ppm(r.handovers.back()) < 1000, "hand-over within 1000 ppm of 5 GHz",
          r.handovers.empty() ? "no hand-over"
                              : fmt(trim_error_ppm(r.handovers.back())) + " ppm, band " +
                                    std::to_string(r.handovers.back().band));
  if (r.locked && !r.handovers.empty())
    B.note(std::to_string(r.handovers.size()) + " hand-over(s), lock " +
           fmt((r.lock_s + L.reset_release_time() - r.handovers.back().t) / kUs) + " us after the last");
}

// Lock from reset and the checks of a locked slice.
void check_locked_slice(Bench& B, Link& L, const TrainResult& r, double offset_ppm, int prbs31) {
  check_lock(B, L, r);
  if (!r.locked) return;
  const std::uint32_t st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::LOCKED && reg::status_lock(st) && reg::status_pd_en(st) &&
              !reg::status_cal_fail(st),
          "STATUS: LOCKED, lock, pd_en, no cal_fail", "STATUS " + hex(st));
  const std::uint32_t tr = L.read(reg::kTrim);
  B.note(std::to_string(reg::trim_counts(tr)) + " trim counts, " + std::to_string(reg::trim_pulses(tr)) + " pulses");
  // The phase loop follows the data: the ring's mean frequency over 40 us after 2 us more,
  // from its edges (one edge in 40 us is 5 ppm; over 4 us it was 50 ppm, more than the 20 ppm
  // the check allows, so a loop that followed the data could fail on the count's phase).
  L.run_to(L.now() + 2 * kUs);
  const long e0 = L.divider().i_edges();
  const double t0 = L.now();
  L.run_to(t0 + 40 * kUs);
  const double f = (L.divider().i_edges() - e0) / (L.now() - t0);
  const double want = kRingTarget * (1 + offset_ppm * 1e-6);
  B.check(std::fabs(f / want - 1) < 20e-6, "the ring follows the data (within 20 ppm over 40 us)",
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
  Link L(B.blocks(), config(B, 7, 0, 10 + sb));
  const TrainResult r = train_traced(L, reg::ctrl_word(sb, 0));
  check_locked_slice(B, L, r, 0, 0);
}

void case_lock_offset(Bench& B, double ppm) {
  Link L(B.blocks(), config(B, 31, ppm, ppm > 0 ? 30 : 31));
  const TrainResult r = train(L, reg::ctrl_word(3, 1), kBoundCycles, nullptr);
  check_locked_slice(B, L, r, ppm, 1);
}

// The trim's accuracy at a given pulse step: the pump's trim steps scaled, both by the same
// factor, so that at the band and vctl where a free training from the same start band hands
// over, the smaller step moves the ring `ppm` (larger = false) or the larger one does (larger =
// true). The band search ends before the fine trim starts, so the scaled training ends in that
// band too unless its trim runs out of range (the bench notes a training that ends elsewhere);
// scaled at another start band's hand-over, a band whose curve is steeper there would
// see a larger step than the case names (ss: band 6 at 0.905 V against band 5 near 1.35 V, Kvco
// 0.78 against about 1.4 GHz/V).
void case_trim_step(Bench& B, double ppm, bool larger) {
  for (int sb : {0, 7}) {
    B.note("start band " + std::to_string(sb) + ":");
    TrainResult r0;
    {
      Link L(B.blocks(), config(B, 7, 0, 140 + sb));
      r0 = train(L, reg::ctrl_word(sb, 0), kBoundCycles, nullptr);
    }
    B.check(!r0.handovers.empty(), "a free training hands over (its band and vctl set the step)");
    if (r0.handovers.empty()) continue;
    const Link::Handover& h = r0.handovers.back();
    Ring rg(B.blocks().tuning, Ring::Config{});
    const double kvco = rg.kvco(h.band, h.vctl);
    B.check(kvco > 0, "the tuning curve rises at the hand-over", "Kvco " + fmt(kvco * 1e-9) + " GHz/V");
    if (!(kvco > 0)) continue;
    Blocks b = B.blocks();
    const double dv = larger ? std::max(b.cp.trim_dv_up, b.cp.trim_dv_dn) : std::min(b.cp.trim_dv_up, b.cp.trim_dv_dn);
    const double k = ppm * 1e-6 * kRingTarget / kvco / dv;
    b.cp.trim_dv_up *= k;
    b.cp.trim_dv_dn *= k;
    B.note("band " + std::to_string(h.band) + ", vctl " + fmt(h.vctl) + " V, Kvco " + fmt(kvco * 1e-9) +
           " GHz/V: trim steps " + fmt(b.cp.trim_dv_up * 1e3) + " / " + fmt(b.cp.trim_dv_dn * 1e3) + " mV up / down, " +
           fmt(b.cp.trim_dv_up * kvco / kRingTarget * 1e6) + " / " + fmt(b.cp.trim_dv_dn * kvco / kRingTarget * 1e6) + " ppm");
    Link L(b, config(B, 7, 0, 150 + sb));
    const TrainResult r = train_traced(L, reg::ctrl_word(sb, 0));
    check_lock(B, L, r);
    if (!r.handovers.empty() && r.handovers.back().band != h.band)
      B.note("the scaled training handed over in band " + std::to_string(r.handovers.back().band) +
             ", the free one in band " + std::to_string(h.band));
  }
}

void case_loss_of_lock(Bench& B) {
  Link L(B.blocks(), config(B, 7, 100, 40));
  const TrainResult r = train(L, reg::ctrl_word(3, 0), kBoundCycles, nullptr);
  B.check(r.locked, "locks before the shift");
  if (!r.locked) return;
  // Held for LOCK_KEEP (40 us): the training's time-out starts again at the next loss.
  L.run_to(L.now() + kBudget + 2 * kUs);
  B.check(L.outputs().lock == 1 && L.lock_falls().empty(), "lock held 42 us");
  // Every band scaled so that the locked band cannot reach 5 GHz at any vctl (its slowest
  // point 5 % fast, or, locked in band 0, its fastest 5 % slow), which the phase loop cannot
  // follow; a neighbouring band can.
  const int band0 = L.outputs().band;
  Ring rg(B.blocks().tuning, Ring::Config{});
  const double k = band0 > 0 ? 1.05 * kRingTarget / rg.tuned(band0, kFineLo)
                             : 0.95 * kRingTarget / rg.tuned(band0, kFineHi);
  L.ring().set_scale(k);
  B.note("every band's frequency times " + fmt(k) + " at " + fmt(L.now() / kUs) + " us (band " +
         std::to_string(band0) + " then reaches " + fmt(k * rg.tuned(band0, kFineLo) * 1e-9) + " to " +
         fmt(k * rg.tuned(band0, kFineHi) * 1e-9) + " GHz)");
  bool saw_band = false;
  const bool dropped = run_until(L, [&] {
    const std::uint32_t st = L.read(reg::kStatus);
    if (reg::status_state(st) == reg::BAND) saw_band = true;
    return !reg::status_lock(st);
  }, 3000);
  B.check(dropped, "lock drops within 3000 cycles");
  const double t_drop = L.now();
  const bool back = run_until(L, [&] {
    const std::uint32_t st = L.read(reg::kStatus);
    if (reg::status_state(st) == reg::BAND) saw_band = true;
    return reg::status_lock(st) == 1;
  }, kBoundCycles);
  B.check(saw_band, "the band search runs again (STATUS BAND seen)");
  B.check(back, "lock returns within 40 us",
          back ? "band " + std::to_string(L.outputs().band) + " after " + fmt((L.now() - t_drop) / kUs) + " us" : "no");
  const std::uint32_t tr = L.read(reg::kTrim);
  B.check(reg::trim_losses(tr) == 1, "TRIM counts one loss of lock", std::to_string(reg::trim_losses(tr)));
  B.check(L.handovers().size() >= 2 && trim_error_ppm(L.handovers().back()) < 1000,
          "the second hand-over within 1000 ppm",
          L.handovers().size() >= 2 ? fmt(trim_error_ppm(L.handovers().back())) + " ppm" : "none");
}

// What every CAL_FAIL case checks once cal_fail has risen: the status with its cause
// (STATUS.cal_cause, bits 13:12: 1 the band search, 2 the time-out, 3 no fdiv edge), that it
// holds, and the way out (a write to CTRL), which keeps the cause until a lock.
void check_cal_fail_held(Bench& B, Link& L, int cause) {
  std::uint32_t st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::CAL_FAIL && reg::status_cal_fail(st) && !reg::status_pd_en(st) &&
              reg::status_vctl_preset(st),
          "STATUS: CAL_FAIL, cal_fail, pd_en 0, vctl_preset 1", "STATUS " + hex(st));
  B.check(reg::status_cal_cause(st) == cause, "STATUS.cal_cause " + std::to_string(cause),
          std::to_string(reg::status_cal_cause(st)));
  L.run_to(L.now() + 20 * kUs);
  st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::CAL_FAIL && L.outputs().cal_fail == 1 && L.lock_rises().empty(),
          "still CAL_FAIL 20 us on, never locked");
  L.write(reg::kCtrl, reg::ctrl_word(3, 0));
  L.run_to(L.now() + 4 * kRefPeriod);
  st = L.read(reg::kStatus);
  B.check(reg::status_state(st) != reg::CAL_FAIL && L.outputs().cal_fail == 0 &&
              static_cast<int>((st >> 12) & 3) == cause,
          "a write to CTRL restarts it (cal_fail 0, cal_cause kept)", "STATUS " + hex(st));
}

// scale > 0: band 7 at the preset (vctl = vref, cp.txt's preset_v) at `scale` times 5 GHz when
// scale < 1, band 0 when scale > 1; 0: no oscillation.
void case_cal_fail(Bench& B, double scale) {
  Link L(B.blocks(), config(B, 7, 0, 50));
  Ring rg(B.blocks().tuning, Ring::Config{});
  const double k = scale == 0 ? 0 : scale * kRingTarget / rg.tuned(scale < 1 ? 7 : 0, B.blocks().cp.preset_v);
  L.ring().set_scale(k);
  B.note("every band's frequency times " + fmt(k));
  start_logic(L, reg::ctrl_word(3, 0));
  const bool failed = run_until(L, [&] { return L.outputs().cal_fail == 1; }, 2500);
  B.check(failed, "cal_fail from the band search within 2500 cycles (16 us)",
          failed ? "at " + fmt((L.cal_fail_time() - L.reset_release_time()) / kUs) + " us" : "no");
  B.check(L.handovers().empty(), "no hand-over");
  check_cal_fail_held(B, L, scale == 0 ? reg::CAL_CAUSE_NO_COUNT : reg::CAL_CAUSE_BAND);
}

// The training's time-out: cal_fail 40 us (TRAIN_CYCLES) after the restart, which follows the
// reset's release by kWriteCycles and the bus's cycles (at most 8 in all).
void check_time_out(Bench& B, Link& L) {
  const bool failed = run_until(L, [&] { return L.outputs().cal_fail == 1; }, kBoundCycles + 200);
  const double t = (L.cal_fail_time() - L.reset_release_time());
  B.check(failed && t >= kBudget && t <= kBudget + 8 * kRefPeriod,
          "cal_fail from the time-out, 40 us after the restart",
          failed ? "at " + fmt(t / kUs, 6) + " us after the reset's release" : "no cal_fail");
  B.check(L.lock_rises().empty(), "never locked");
}

void case_timeout_trim_dead(Bench& B) {
  Blocks b = B.blocks();
  b.cp.trim_dv_up = 0;
  b.cp.trim_dv_dn = 0;
  Link L(b, config(B, 7, 0, 160));
  start_logic(L, reg::ctrl_word(3, 0));
  check_time_out(B, L);
  const std::uint32_t tr = L.read(reg::kTrim);
  B.check(reg::trim_counts(tr) > 0 && reg::trim_pulses(tr) > 0, "it trimmed until then",
          std::to_string(reg::trim_counts(tr)) + " counts, " + std::to_string(reg::trim_pulses(tr)) + " pulses");
  check_cal_fail_held(B, L, reg::CAL_CAUSE_TIMEOUT);
}

void case_timeout_drag(Bench& B) {
  Link L(B.blocks(), config(B, 7, 0, 170));
  L.pump().set_icp(B.blocks().cp.icp_up, 0.0);
  start_logic(L, reg::ctrl_word(3, 0));
  // Watch STATUS until cal_fail: the state the time-out ends must be a retry after a hand-over
  // (HANDOVER's failing counts, or the search and trims after them), whose time the same
  // time-out counts.
  int last = -1;
  run_until(L, [&] {
    const std::uint32_t st = L.read(reg::kStatus);
    if (reg::status_state(st) != reg::CAL_FAIL) last = reg::status_state(st);
    return L.outputs().cal_fail == 1;
  }, kBoundCycles + 200);
  check_time_out(B, L);
  B.check(!L.handovers().empty() && last != reg::LOCKED && last >= reg::BAND,
          "handed over, and the time-out ended the retries after it",
          std::to_string(L.handovers().size()) + " hand-over(s)" +
              (L.handovers().empty() ? std::string() : ", the first at " + fmt(L.handovers().front().t / kUs) + " us") +
              ", STATUS.state " + std::to_string(last) + " when cal_fail rose");
  check_cal_fail_held(B, L, reg::CAL_CAUSE_TIMEOUT);
}

void case_prbs_errors(Bench& B, int prbs) {
  const int p31 = prbs == 31 ? 1 : 0;
  Link L(B.blocks(), config(B, prbs, 0, 60 + prbs));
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
  // CTRL.clear, clear-only (bits 10:0 as stored: no restart, the slice stays locked and the
  // checker in sync, and no bit is flipped after it): read 16 cycles on, BITS holds at most
  // those cycles' bits and ERRORS 0.
  L.write(reg::kCtrl, reg::ctrl_word(3, p31, reg::kAuto, 1, 0, 0, 1));
  L.run_to(L.now() + 16 * kRefPeriod);
  const std::uint32_t e2 = L.read(reg::kErrors), b2 = L.read(reg::kBits);
  B.check(e2 == 0 && b2 < 2048, "CTRL.clear zeroes ERRORS and BITS",
          std::to_string(e2) + " errors (" + std::to_string(e1) + " before), " + std::to_string(b2) +
              " bits 16 cycles on");
  B.check(reg::ctrl_clear(L.read(reg::kCtrl)) == 0, "CTRL.clear reads 0");
}

void case_wrong_pattern(Bench& B) {
  Link L(B.blocks(), config(B, 7, 0, 70));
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
  Link L(B.blocks(), config(B, 7, 0, 80));
  start_logic(L, reg::ctrl_word(3, 0));
  std::uint32_t cn = 0;
  const bool got = run_until(L, [&] {
    cn = L.read(reg::kCount);
    return reg::count_w(cn) == kWBand;
  }, 2000);
  // The first count is at start band 3 with vctl preset to the pump's preset target (the
  // ring's reference vref, cp.txt's preset_v), where the fine pairs balance.
  Ring rg(B.blocks().tuning, Ring::Config{});
  const double f = rg.tuned(3, B.blocks().cp.preset_v);
  const double want = kWBand * f / kRingTarget;
  B.check(got && std::fabs(reg::count_n(cn) - want) <= 1.0,
          "the first band count: N = W_BAND f / 5 GHz within one edge",
          "N = " + std::to_string(reg::count_n(cn)) + ", f " + fmt(f * 1e-9) + " GHz gives " + fmt(want));
}

void case_forced_band(Bench& B) {
  // The band a free training locks in at this corner, forced from a start band 3 away.
  int band = -1;
  {
    Link L(B.blocks(), config(B, 7, 0, 90));
    const TrainResult r = train(L, reg::ctrl_word(3, 0), kBoundCycles, nullptr);
    if (r.locked) band = r.band;
  }
  B.check(band >= 0, "a free training locks (its band is the one forced)");
  if (band < 0) return;
  const int sb = band >= 4 ? band - 3 : band + 3;
  Link L(B.blocks(), config(B, 7, 0, 91));
  start_logic(L, reg::ctrl_word(sb, 0, reg::kAuto, 1, 1, band));
  bool saw_band_count = false;
  const bool locked = run_until(L, [&] {
    const std::uint32_t cn = L.read(reg::kCount);
    if (reg::count_w(cn) == kWBand) saw_band_count = true;
    return L.outputs().lock == 1;
  }, kBoundCycles);
  B.check(locked && L.outputs().band == band, "locks in the forced band " + std::to_string(band),
          "band " + std::to_string(L.outputs().band) + ", start band " + std::to_string(sb));
  B.check(!saw_band_count, "no band count (no search)");
  bool all = !L.handovers().empty();
  for (const auto& h : L.handovers()) all = all && h.band == band;
  B.check(all, "every hand-over in band " + std::to_string(band));
}

void case_loop_open(Bench& B) {
  Link L(B.blocks(), config(B, 7, 0, 100));
  start_logic(L, reg::ctrl_word(3, 0, reg::kOpen));
  L.run_to(60 * kUs);
  B.check(L.handovers().empty() && L.lock_rises().empty(), "no hand-over and no lock in 60 us");
  B.check(L.outputs().cal_fail == 0, "no cal_fail in 60 us (the time-out stops once converged)");
  const std::uint32_t tr = L.read(reg::kTrim);
  B.check(reg::trim_counts(tr) > 0, "it trims", std::to_string(reg::trim_counts(tr)) + " counts");
}

void case_idle(Bench& B) {
  Link L(B.blocks(), config(B, 7, 0, 110));
  start_logic(L, reg::ctrl_word(3, 0, reg::kAuto, 0));
  L.run_to(10 * kUs);
  const std::uint32_t st = L.read(reg::kStatus);
  B.check(reg::status_state(st) == reg::IDLE, "STATUS IDLE", std::to_string(reg::status_state(st)));
  B.check(L.outputs().ring_en == 1 && L.lock_rises().empty() && L.handovers().empty(),
          "ring_en 1, no hand-over, no lock");
}

void case_registers(Bench& B) {
  Link L(B.blocks(), config(B, 7, 0, 120));
  const std::uint32_t cw = reg::ctrl_word(3, 0);
  const TrainResult r = train(L, cw, kBoundCycles, nullptr);
  B.check(L.read(reg::kId) == reg::kIdValue, "ID reads 0x48525801");
  B.check(L.read(reg::kLastAddr) == 0, "an unmapped address reads 0");
  L.write(reg::kLastAddr, 0xffffffffu);
  L.run_to(L.now() + 2 * kRefPeriod);
  B.check(L.read(reg::kLastAddr) == 0 && L.read(reg::kCtrl) == cw, "a write to it changes nothing");
  B.check(L.lock_rises().size() == 1 && L.outputs().lock == 1, "and does not restart the sequence");
  if (r.locked) {
    L.run_to(L.now() + 4 * kUs);
    const std::uint32_t cn = L.read(reg::kCount);
    B.check(reg::count_w(cn) == 256 && std::abs(reg::count_n(cn) - 256) <= 2,
            "COUNT once locked: W = 256, N within 2",
            "N " + std::to_string(reg::count_n(cn)) + ", W " + std::to_string(reg::count_w(cn)));
    // ERRORS and BITS as one pair (docs/registers.md): the first read of BITS after a read of
    // ERRORS gives the count of that ERRORS read, 2 us earlier; the next read of BITS the
    // running count, about 20,000 bits on (2 us at 10 Gb/s; the reads' own cycles and the
    // mirrors' refresh add at most a few hundred).
    const bool sync = run_until(L, [&] { return reg::status_sync(L.read(reg::kStatus)) == 1; }, 1000);
    L.read(reg::kErrors);
    L.run_to(L.now() + 2 * kUs);
    const std::uint32_t b_pair = L.read(reg::kBits);
    const std::uint32_t b_run = L.read(reg::kBits);
    const double want = 2 * kUs / kUi;
    B.check(sync && std::fabs(static_cast<double>(b_run - b_pair) - want) < 1000,
            "BITS after ERRORS is the count of the ERRORS read; BITS again the running count",
            std::to_string(b_run - b_pair) + " bits between them, against " + fmt(want, 6) + " in 2 us");
  } else {
    B.check(false, "locks");
  }
}

int run(int argc, char** argv) {
  std::vector<std::string> dirs;
  std::string only;
  for (int k = 1; k < argc; ++k) {
    const std::string a = argv[k];
    if (a == "--cases" && k + 1 < argc) {
      dirs.push_back(argv[++k]);
    } else if (a == "--trace") {
      g_trace = true;
    } else if (a == "--case" && k + 1 < argc && only.empty()) {
      only = argv[++k];
    } else {
      std::cerr << "harx-logic-bench: usage: harx-logic-bench --cases DIR [--cases DIR ...] [--case NAME]\n";
      return 2;
    }
  }
  if (dirs.empty()) {
    std::cerr << "harx-logic-bench: --cases DIR is required\n";
    return 2;
  }
  std::vector<Corner> corners;
  for (const auto& d : dirs) {
    corners.push_back(read_corner(d));
    for (std::size_t i = 0; i + 1 < corners.size(); ++i)
      if (corners[i].name == corners.back().name) throw std::runtime_error("corner " + corners.back().name + " given twice");
  }
  Bench B;
  std::vector<std::pair<std::string, std::function<void()>>> cases;
  for (int sb = 0; sb < kBands; ++sb)
    cases.push_back({"lock_band_" + std::to_string(sb), [&B, sb] { case_lock_band(B, sb); }});
  cases.push_back({"lock_plus_100ppm", [&] { case_lock_offset(B, 100); }});
  cases.push_back({"lock_minus_100ppm", [&] { case_lock_offset(B, -100); }});
  for (int ppm : {480, 560, 800, 1000, 1200, 1600})
    cases.push_back({"trim_step_" + std::to_string(ppm), [&B, ppm] { case_trim_step(B, ppm, ppm >= 1000); }});
  cases.push_back({"loss_of_lock", [&] { case_loss_of_lock(B); }});
  cases.push_back({"cal_fail_slow", [&] { case_cal_fail(B, 0.6); }});
  cases.push_back({"cal_fail_fast", [&] { case_cal_fail(B, 1.6); }});
  cases.push_back({"cal_fail_dead", [&] { case_cal_fail(B, 0.0); }});
  cases.push_back({"timeout_trim_dead", [&] { case_timeout_trim_dead(B); }});
  cases.push_back({"timeout_drag", [&] { case_timeout_drag(B); }});
  cases.push_back({"prbs7_errors", [&] { case_prbs_errors(B, 7); }});
  cases.push_back({"prbs31_errors", [&] { case_prbs_errors(B, 31); }});
  cases.push_back({"checker_wrong_pattern", [&] { case_wrong_pattern(B); }});
  cases.push_back({"band_count", [&] { case_band_count(B); }});
  cases.push_back({"forced_band", [&] { case_forced_band(B); }});
  cases.push_back({"loop_open", [&] { case_loop_open(B); }});
  cases.push_back({"idle", [&] { case_idle(B); }});
  cases.push_back({"registers", [&] { case_registers(B); }});
  bool found = only.empty();
  for (const auto& corner : corners) {
    B.corner = &corner;
    for (auto& c : cases) {
      const std::string full = corner.name + "." + c.first;
      if (!only.empty() && c.first != only && full != only) continue;
      found = true;
      B.name = full;
      const long f0 = B.failures;
      c.second();
      ++B.cases;
      B.note(B.failures == f0 ? "passed" : "FAILED");
    }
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
