// harx-model: the link model's run. Usage (every option but --blocks and --vdd has a default):
//
//   harx-model --blocks DIR --vdd V [--offset-ppm 100] [--rj-ps 0.7] [--sj-hz 4e6]
//              [--ripple-vpp 0.025] [--ripple-stretch-vpp 0.05] [--ripple-hz 10e6] [--seed 1]
//              [--eye-bits 504] [--trace FILE] [--prbs 31] [--lock-bound-cycles 12500]
//              [--jtol-bits 500000] [--jtol-settle-bits 20000] [--jtol-steps 10]
//              [--jtol-max-uipp 64] [--jtol-run-phases 24] [--jtol-estimate ber]
//              [--jtol-run-realisations 1] [--jtol-run-extra 400] [--jtol-run-resolution-uipp 0.5]
//              [--jtol-run-resolution-fraction 0.125] [--jtol-run-resolution-floor-uipp 0.025]
//              [--jtol-run-screen 2] [--jtol-run-refine 48] [--jtol-thresholds FILE]
//              [--jtol-run-settle-bits 4000] [--jtol-run-lead-bits 1000]
//              [--jtol-run-tail-bits 1000] [--r1-ohm X] [--c1-f X] [--icp-a X] [--figures all|lane]
//
// DIR holds the corner's block runs (docs/model-inputs.md); --vdd is the corner's vdd (the level
// that the preset pulls vctl to). The run:
//  (1) training from reset at each start band 0..7, with the data at +offset and at -offset
//      (PRBS of --prbs, random jitter, ripple, the ring's jitter): lock_us, the worst time from
//      the reset's release to lock rising (a run that never locks within --lock-bound-cycles
//      of clk_ref prints that bound); trim_error_ppm, the worst |f_ring / 5 GHz - 1| at every
//      hand-over (pd_en rising; 1e6 when a run never hands over); handover_band and
//      handover_vctl_v at start band 3 (CTRL's reset value), +offset;
//  (2) locked at +offset and at -offset: jtol_uipp, the sinusoidal jitter (UI peak-to-peak, at
//      --sj-hz) at which the estimated bit error rate reaches 1e-12, the worse sign's; each trial
//      (tolerance_trial, run.hpp) gives each decided bit its error probability from its margins
//      to the noise-free waveform's crossings and the data's random jitter, and passes with no
//      slip and a mean of at most 1e-12. The default estimate (--jtol-estimate ber,
//      tolerance_slip_search): BER(A) = the ordinary stretch's mean (--jtol-settle-bits, then
//      --jtol-bits of PRBS from the seed rule's register) + the sum over the placed runs' classes
//      (PRBS31's run of 31 ones or of 30 zeros, in one of --jtol-run-phases SJ phase bins, its
//      last bit even or odd) of the class's rate in PRBS31 x P(slip at A) x kSlipErrors (the
//      errors the slice's checker counts for one slip), P from a normal fitted to the thresholds
//      of the class's parts (placed_run_part: each its own noise; each threshold by bisection to
//      a bracket that scales with it, BracketRule: at most --jtol-run-resolution-fraction of its
//      lower end, within --jtol-run-resolution-floor-uipp to --jtol-run-resolution-uipp; each
//      threshold's own bracket taken out of the fit's sd), one sd pooled over the classes by
//      their shares of the sum; a part that fails by its mean alone is charged as a slip (an
//      upper bound of its cost: test model.jtol_limit);
//      --jtol-run-realisations parts a class (the first screened at --jtol-run-screen x the
//      lowest threshold so far), then --jtol-run-extra parts where they cut the figures'
//      variance most; BER(A) = 1e-12 solved on the fitted curves, never above where the stretch
//      passes ("at least" the top, --jtol-max-uipp, when it holds there). --jtol-estimate min
//      gives attempt 4's figure (the smallest threshold over the stretch and the placed runs at
//      each phase, then --jtol-run-refine more about the worst: tolerance_search), and
//      --jtol-run-phases 0 the stretch alone (attempt 3's trial). jtol_ripple_stretch_uipp, the
//      same at --ripple-stretch-vpp of ripple, from the same locked states. The comment lines
//      print what the estimate assumes and which class sets each figure; --jtol-thresholds FILE
//      writes every placed part's threshold;
//  (3) ring_low_ghz, ring_high_ghz (tuning.txt's contiguous coverage around 5 GHz over 0.7 to
//      1.7 V), pushing_mhz_per_v (|dfdvcc|, pushing.txt, checked against the locked band),
//      pushing_vdd_mhz_per_v (|dfdvdd|, pushing.txt: printed, not applied: the ripple is on
//      vcc only; the ripple term takes ripple.txt's response at the ripple's frequency and its
//      phase, not pushing.txt's DC figure), ctle_boost_db (ctle.txt), model_eye_width_ui (the sampler input's eye over
//      the lane's window, PRBS7 with the lane's seed rule (seed % 127) + 1, harx-meas eye's
//      definition), model_clock_wander_uipp (the lane's start from the hand-over codes, its
//      ripple, no random jitter: the recovered I clock's crossings against the data's grid
//      over the lane's window, harx-meas wander's definition), and bits_per_cpu_s.
// --figures lane makes and prints only what the transistor lane starts from (benches/lane/lane.sh):
// the training from start band 3 at +offset (the same run, salt and seed as in the whole run) with
// handover_band and handover_vctl_v, and model_eye_width_ui and model_eye_height_mv (the same eye);
// test model.binary.lane_figures holds them equal to the whole run's. It reads no pushing.txt
// (the lane's model phase runs no pushing runs; neither the training nor the eye uses it).
// --r1-ohm, --c1-f, --icp-a replace the loop filter's and the pump's figures (loop studies;
// a comment line says so; --icp-a replaces cp_vctl.txt's currents at every vctl). Figures
// print as `name = number` once all are made.
#include "run.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <deque>
#include <fstream>
#include <algorithm>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include "analysis.hpp"

namespace harx {
namespace model {

LaneWindow::LaneWindow(int bits) {
  from = kT0 + kChannelDelay + kSettleBits * kUi;
  to = from + bits * kUi;
  // The lane puts the ripple's steepest slope at the middle of its compared window, which
  // lies kPipe after these bits.
  ripple0 = 0.5 * (from + to) + kPipe;
}

void start_logic(Link& link, std::uint32_t ctrl_value) {
  link.release_reset_at(kResetCycles * kRefPeriod);
  link.run_to((kResetCycles + kWriteCycles) * kRefPeriod);
  link.write(reg::kCtrl, ctrl_value);
}

TrainResult train(Link& link, std::uint32_t ctrl_value, long bound_cycles, const TraceFn* trace) {
  start_logic(link, ctrl_value);
  TrainResult r;
  const double t_end = kResetCycles * kRefPeriod + static_cast<double>(bound_cycles) * kRefPeriod;
  while (link.now() < t_end && link.lock_rises().empty()) {
    if (trace) {
      const std::uint32_t st = link.read(reg::kStatus);
      const std::uint32_t cn = link.read(reg::kCount);
      (*trace)(link.now(), st, cn, link.filter().vctl());
    } else {
      link.run_to(std::min(t_end, link.now() + 16 * kRefPeriod));
    }
  }
  r.handovers = link.handovers();
  r.cal_fail = link.cal_fail_time() >= 0;
  if (!link.lock_rises().empty()) {
    r.locked = true;
    r.lock_s = link.lock_rises().front() - link.reset_release_time();
  }
  r.band = link.outputs().band;
  r.v2 = link.filter().vctl();
  r.v1 = link.filter().vc1();
  return r;
}

TrainingFigures training_figures(const std::vector<TrainRecord>& runs, double bound_us) {
  TrainingFigures f;
  if (runs.empty()) throw std::invalid_argument("training_figures: no runs");
  for (const auto& r : runs) {
    const double lus = r.locked ? r.lock_us : bound_us;
    f.all_locked = f.all_locked && r.locked;
    f.lock_us = std::max(f.lock_us, lus);
    if (r.handovers.empty()) {
      f.all_handed = false;
      f.trim_error_ppm = std::max(f.trim_error_ppm, 1e6);
    }
    for (const auto& h : r.handovers)
      f.trim_error_ppm = std::max(f.trim_error_ppm, std::fabs(h.f / kRingTarget - 1) * 1e6);
    if (r.sign == 0 && r.start_band == 3) {
      if (!r.handovers.empty()) {
        f.handover_band = r.handovers.front().band;
        f.handover_vctl = r.handovers.front().vctl;
      }
      if (r.locked) f.locked_band = r.locked_band;
    }
  }
  return f;
}

namespace {

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class Opts {
 public:
  Opts(const std::vector<std::string>& a, const std::map<std::string, std::string>& dflt)
      : v_(dflt) {
    std::set<std::string> seen;
    for (std::size_t k = 0; k < a.size(); ++k) {
      if (a[k].size() < 3 || a[k].compare(0, 2, "--") != 0)
        throw UsageError("unexpected argument '" + a[k] + "' (options are --name value)");
      const std::string n = a[k].substr(2);
      if (!dflt.count(n)) throw UsageError("unknown option --" + n);
      if (k + 1 >= a.size()) throw UsageError("option --" + n + " needs a value");
      if (!seen.insert(n).second) throw UsageError("option --" + n + " given twice");
      v_[n] = a[++k];
    }
  }
  const std::string& str(const std::string& n) const {
    const auto& s = v_.at(n);
    if (s.empty()) throw UsageError("option --" + n + " is required");
    return s;
  }
  bool given(const std::string& n) const { return !v_.at(n).empty(); }
  double num(const std::string& n) const {
    const std::string& s = str(n);
    char* end = nullptr;
    errno = 0;
    const double x = std::strtod(s.c_str(), &end);
    if (errno || end != s.c_str() + s.size() || !std::isfinite(x))
      throw UsageError("option --" + n + ": not a number: '" + s + "'");
    return x;
  }
  long integer(const std::string& n, long lo, long hi) const {
    const std::string& s = str(n);
    char* end = nullptr;
    errno = 0;
    const long x = std::strtol(s.c_str(), &end, 10);
    if (errno || end != s.c_str() + s.size() || x < lo || x > hi)
      throw UsageError("option --" + n + ": not an integer in " + std::to_string(lo) + ".." +
                       std::to_string(hi) + ": '" + s + "'");
    return x;
  }

 private:
  std::map<std::string, std::string> v_;
};

class Figures {
 public:
  void add(const std::string& n, double v) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6g", v);
    lines_.push_back(n + " = " + b);
  }
  void add_int(const std::string& n, long v) { lines_.push_back(n + " = " + std::to_string(v)); }
  void comment(const std::string& s) { lines_.push_back("# " + s); }
  void print(std::ostream& o) const {
    for (const auto& l : lines_) o << l << "\n";
  }

 private:
  std::vector<std::string> lines_;
};

std::string fmt(double x, int digits = 4) {
  char b[64];
  std::snprintf(b, sizeof b, "%.*g", digits, x);
  return b;
}

// ---- the run's settings ------------------------------------------------------------------------------
struct Settings {
  Blocks blocks;
  RippleFigures ripple;  // ripple.txt: the ring's response at the ripple's frequency
  double vdd = 0, offset_ppm = 0, rj = 0, sj_hz = 0, ripple_vpp = 0, ripple_hz = 0;
  unsigned long seed = 1;
  int eye_bits = 504, prbs = 31;
  long lock_bound = 12500, jtol_bits = 500000, jtol_settle = 20000;
  int run_phases = 24;   // PRBS31's longest runs placed at this many SJ phases
  int run_refine = 48;   // the smallest threshold's estimate: this many more about the worst
  bool ber_estimate = true;   // the default estimate (the slips by their probability), else the
                              // smallest threshold over the parts (--jtol-estimate min)
  int run_realisations = 1;   // the default estimate: parts of every class first
  int run_extra = 400;        // then this many more, where they cut the figures' variance most
  double run_res = 0.5;       // UIpp, a part's threshold bracket at its widest
  double run_res_fraction = 0.125;  // the bracket at most this fraction of the threshold found...
  double run_res_floor = 0.025;   // UIpp, ...but no narrower than this
  double run_screen = 2;      // a class's first part tried first at this times the lowest threshold
  RunPlacement placement;
  int jtol_steps = 10;
  double jtol_max = 64, ripple_stretch_vpp = 0.05, r1 = 0, c1 = 0, icp = 0;
};

LinkConfig link_config(const Settings& s, double offset_ppm, bool with_ctrl, std::uint64_t salt) {
  LinkConfig c;
  c.vdd = s.vdd;
  c.with_ctrl = with_ctrl;
  c.r1 = s.r1;
  c.c1 = s.c1;
  c.icp = s.icp;
  c.data.prbs = s.prbs;
  c.data.prbs_seed = static_cast<std::uint32_t>(s.seed % 127 + 1);
  c.data.t0 = 0;
  c.data.offset_ppm = offset_ppm;
  c.data.rj = s.rj;
  c.data.sj_hz = s.sj_hz;
  c.data.seed = 1000003ull * s.seed + 2 * salt + 1;
  c.ring.ripple_vpp = s.ripple_vpp;
  c.ring.ripple_hz = s.ripple_hz;
  c.ring.t_ripple0 = 0;
  // the ripple term: the ring's pushing at the ripple's frequency and its phase (ripple.txt),
  // referred to the ripple behind the package; not the DC pushing of pushing.txt
  c.ring.dfdvcc = s.ripple.source_hz_per_v();
  c.ring.ripple_phase = s.ripple.source_phase_deg() * kPi / 180;
  c.ring.stage_jitter = s.blocks.jitter.stage_jitter;
  c.ring.stages = s.blocks.jitter.stages;
  c.ring.seed = 1000003ull * s.seed + 2 * salt + 2;
  return c;
}

}  // namespace

// ---- (2) one trial of the jitter tolerance --------------------------------------------------------------
double eye_centre_delay(const PulseFigures& p, double eye_phase_ui) {
  double tpk = 0, vpk = -1e9;
  for (std::size_t k = 0; k < p.t.size(); ++k)
    if (p.v[k] > vpk) {
      vpk = p.v[k];
      tpk = p.t[k];
    }
  const double d = std::round(tpk / kUi - eye_phase_ui);
  return (d + eye_phase_ui) * kUi;
}

double margin_grid(double eye_width_ui) {
  return std::min(kUi / 4, std::max(kUi / 16, 0.3 * eye_width_ui * kUi));
}

TrialResult tolerance_trial(const Blocks& b, const TrialSetup& ts, double a_uipp) {
  if (!(ts.bits > 0) || !(ts.settle_bits >= 0) || !std::isfinite(ts.t_eye) || !(a_uipp >= 0) ||
      !std::isfinite(a_uipp) || !(ts.link.data.rj >= 0) || ts.mark_to < ts.mark_from || ts.check_bits < 1)
    throw std::invalid_argument("tolerance_trial: bits > 0, settle_bits >= 0, a finite t_eye, "
                                "SJ >= 0, rj >= 0, mark_from <= mark_to and check_bits >= 1 are required");
  LinkConfig c = ts.link;
  c.with_ctrl = false;
  Link L(b, c);
  L.set_band(ts.band);
  L.filter().set_state(ts.v2, ts.v1);
  L.set_preset(0);
  L.set_div_reset(true);
  L.set_pd_en(1);
  L.set_ring_en(1);
  TrialResult tr;
  bool measuring = false;
  long prev_k = -1;
  double ber_sum = 0;
  DataSource& src = L.source();
  Channel& ch = L.channel();
  MarginEstimate est(c.data.rj, c.threshold, kMarginCap, ts.grid);
  const double td = src.ui_data();
  tr.x_lo = 1;
  tr.x_hi = -1;
  tr.min_margin = kMarginCap;
  int last_sent = -1, run = 0;
  std::deque<std::pair<long, int>> runs;  // (last bit, length) of the recent runs of 8 or more
  L.on_data = [&](const DataSample& d) {
    if (!measuring) return;
    // The bit whose eye centre lies nearest: first from the nominal grid, then with that bit's
    // SJ displacement taken out (SJ may move the bits by several UI).
    const long k0 = std::lround((d.t - ts.t_eye) / td);
    const long k = std::lround((d.t - ts.t_eye - (src.det_start(k0) - static_cast<double>(k0) * td)) / td);
    double best = 1e9;
    long kb = k;
    for (long j = k - 2; j <= k + 2; ++j) {
      const double x = d.t - (src.det_start(j) + ts.t_eye);
      if (std::fabs(x) < std::fabs(best)) {
        best = x;
        kb = j;
      }
    }
    if (prev_k >= 0 && kb != prev_k + 1) ++tr.slips;
    prev_k = kb;
    const int sent = ch.sent_bit(kb);
    if (sent < 0) {
      // The bit nearest the decision has left the channel's kept history: the clock has lost
      // the data by more than that span (a large, fast SJ). A slip and a decision error: the
      // trial fails at its next check, as any slip does.
      if (tr.first_bad < 0) {
        tr.first_bad = tr.bits;
        tr.first_bad_k = kb;
        tr.run_before_bad = run;
      }
      ++tr.slips;
      ++tr.errors;
      ++tr.bits;
      return;
    }
    const bool slipped = prev_k >= 0 && tr.slips > 0 && tr.first_bad < 0;
    if (sent != d.d) ++tr.errors;
    BitMargins m;
    const double p = est.bit(ch, d.t, sent, &m);
    if (sent == last_sent) {
      ++run;
    } else {
      if (run >= 8) runs.push_back({tr.bits - 1, run});
      run = 1;
      last_sent = sent;
    }
    while (!runs.empty() && runs.front().first < tr.bits - 64) runs.pop_front();
    if (tr.first_bad < 0 && (slipped || sent != d.d || p > 1e-9)) {
      tr.first_bad = tr.bits;
      tr.first_bad_k = kb;
      tr.run_before_bad = run;
      for (const auto& r : runs) tr.run_before_bad = std::max(tr.run_before_bad, r.second);
    }
    ber_sum += p;
    tr.p_max = std::max(tr.p_max, p);
    if (kb >= ts.mark_from && kb <= ts.mark_to) {
      ++tr.marked;
      tr.marked_p_max = std::max(tr.marked_p_max, p);
    }
    if (!m.on_side) ++tr.off_side;
    tr.min_margin = std::min(tr.min_margin, m.on_side ? std::min(m.left, m.right) : 0.0);
    tr.x_lo = std::min(tr.x_lo, best);
    tr.x_hi = std::max(tr.x_hi, best);
    ++tr.bits;
  };
  // Settle: the loop acquires the phase, then the SJ ramps up over the second half.
  const long chunk = 100;
  const long half = ts.settle_bits / 2;
  for (long k = 0; k < ts.settle_bits; k += chunk) {
    if (k >= half) src.set_sj(a_uipp * std::min(1.0, static_cast<double>(k - half + chunk) / half));
    L.run_to(static_cast<double>(k + chunk) * td);
  }
  src.set_sj(a_uipp);
  measuring = true;
  // Measured: until `bits` bits are decided (a count, whatever the clock's frequency), or until
  // the trial has failed for certain (a slip, or a sum of probabilities that no later bit can
  // bring back under 1e-12 of the whole count), checked every check_bits bits.
  const double fail_sum = kTolBer * static_cast<double>(ts.bits);
  while (tr.bits < ts.bits) {
    if (ts.stop_when_failed && (tr.slips > 0 || ber_sum > fail_sum)) {
      tr.stopped = true;
      break;
    }
    L.run_to(L.now() + static_cast<double>(std::min<long>(ts.check_bits, ts.bits - tr.bits) + 8) * td);
  }
  tr.sum = ber_sum;
  tr.ber = tr.bits ? ber_sum / static_cast<double>(tr.bits) : 1.0;
  tr.pass = !tr.stopped && tr.bits > 0 && tr.slips == 0 && tr.ber <= kTolBer;
  tr.bits_sent = src.bits_sent();
  return tr;
}

// ---- PRBS31's longest runs, placed ------------------------------------------------------------------
int prbs31_run_length(bool ones) { return ones ? 31 : 30; }

std::uint32_t prbs31_back(std::uint32_t reg) {
  if (reg == 0 || reg > kPrbs31AllOnes)
    throw std::invalid_argument("prbs31_back: a PRBS31 register is 31 bits and not 0");
  // prbs_step: b = r30 ^ r27, reg' = (reg << 1 | b): reg'_(i+1) = reg_i, reg'_0 = b, so
  // reg_30 = b ^ reg_27 = reg'_0 ^ reg'_28.
  return (reg >> 1) | (((reg ^ (reg >> 28)) & 1u) << 30);
}

std::uint32_t prbs31_start_for_run(bool ones, long k_end) {
  if (k_end < prbs31_run_length(ones) - 1)
    throw std::invalid_argument("prbs31_start_for_run: the run must end at bit " +
                                std::to_string(prbs31_run_length(ones) - 1) + " or later");
  // After bit k_end (k_end + 1 steps from the start) the register holds the run's last bits.
  std::uint32_t r = ones ? kPrbs31AllOnes : kPrbs31Zeros30;
  for (long i = 0; i <= k_end; ++i) r = prbs31_back(r);
  return r;
}

double sj_phase(double sj_hz, double td, double k) {
  const double x = sj_hz * td * k;
  return 2 * kPi * (x - std::floor(x));
}

long run_end_at_phase(bool ones, double phase, long k_min, double sj_hz, double td, int parity) {
  if (!(sj_hz > 0) || !(td > 0) || k_min < 0 || !std::isfinite(phase) || !std::isfinite(sj_hz) ||
      parity < -1 || parity > 1)
    throw std::invalid_argument("run_end_at_phase: sj_hz > 0, td > 0, k_min >= 0, a finite "
                                "phase and a parity of -1, 0 or 1 are required");
  const double f = sj_hz * td;  // SJ cycles a bit
  const double ph = phase / (2 * kPi) - std::floor(phase / (2 * kPi));
  const double n = std::ceil(static_cast<double>(k_min) * f - ph);
  const double k_mid = (n + ph) / f;
  const double k_end = k_mid + 0.5 * (prbs31_run_length(ones) - 1);
  long ke = std::lround(k_end);
  if (parity >= 0 && (ke & 1L) != parity) ke += k_end > static_cast<double>(ke) ? 1 : -1;
  return ke;
}

std::vector<PlacedRun> placed_run_grid(int n_phases) {
  if (n_phases < 0) throw std::invalid_argument("placed_run_grid: a count of phases >= 0");
  std::vector<PlacedRun> g;
  for (int i = 0; i < n_phases; ++i)
    for (const bool ones : {true, false})
      for (const int parity : {0, 1}) g.push_back(PlacedRun{ones, 2 * kPi * i / n_phases, parity});
  return g;
}

TrialSetup placed_run_part(const TrialSetup& st, const RunPlacement& rp, const PlacedRun& r,
                           std::size_t index, long* k_end) {
  if (st.link.data.prbs != 31)
    throw std::invalid_argument("placed_run_part: the runs are PRBS31's (the stretch is PRBS" +
                                std::to_string(st.link.data.prbs) + ")");
  if (rp.settle < 0 || rp.lead < 0 || rp.tail < 0)
    throw std::invalid_argument("placed_run_part: settle, lead and tail must be >= 0");
  const DataSource probe(st.link.data);
  const double td = probe.ui_data();
  const long ke = run_end_at_phase(r.ones, r.phase, rp.settle + rp.lead, st.link.data.sj_hz, td,
                                   r.parity);
  TrialSetup ts = st;
  ts.settle_bits = rp.settle;
  ts.link.data.prbs_seed = prbs31_start_for_run(r.ones, ke);
  // Each part its own random jitter and ring noise, from the stretch's seeds.
  const std::uint64_t mix = 0x9e3779b97f4a7c15ull * (static_cast<std::uint64_t>(index) + 1);
  ts.link.data.seed = st.link.data.seed ^ mix;
  ts.link.ring.seed = st.link.ring.seed ^ (mix >> 1);
  // Decided bits from the settle's end (the bit then at the sampler is t_eye earlier) to the
  // tail's end.
  ts.bits = ke + rp.tail - rp.settle + static_cast<long>(std::ceil(st.t_eye / td));
  ts.mark_from = ke - prbs31_run_length(r.ones) + 1;
  ts.mark_to = ke;
  if (k_end) *k_end = ke;
  return ts;
}

SearchResult tolerance_search(std::vector<TrialSetup> parts, double top, int steps,
                              const TrialFn& trial, const RefineFn& refine) {
  if (parts.empty() || !(top > 0) || !std::isfinite(top) || steps < 1 || !trial)
    throw std::invalid_argument("tolerance_search: parts, a top > 0, steps >= 1 and a trial");
  SearchResult r;
  const double res = top / std::ldexp(1.0, steps);
  auto run = [&](std::size_t i, double a) {
    ++r.trials;
    return trial(parts[i], a);
  };
  // The ordinary stretch without SJ: a failure there is the eye's or the loop's, not the SJ's.
  r.stretch_last = run(0, 0.0);
  if (!r.stretch_last.pass) {
    r.figure = 0;
    r.worst = 0;
    r.fail_at = 0;
    r.worst_fail = r.stretch_last;
    return r;
  }
  double f = top;
  auto lower = [&](std::size_t i, const TrialResult& fail_at_f) {
    double lo = 0, hi = f;
    TrialResult fail = fail_at_f, pass;
    bool have_pass = false;
    while (hi - lo > res * (1 + 1e-9)) {
      const double m = 0.5 * (lo + hi);
      const TrialResult t = run(i, m);
      if (t.pass) {
        lo = m;
        pass = t;
        have_pass = true;
      } else {
        hi = m;
        fail = t;
      }
    }
    if (!have_pass) {  // never passed above 0: does it pass at 0?
      const TrialResult t0 = run(i, 0.0);
      if (t0.pass) {
        pass = t0;
      } else {
        fail = t0;
        hi = 0;
      }
    }
    f = hi > 0 ? lo : 0;
    r.fail_at = hi;
    r.worst = static_cast<int>(i);
    r.worst_fail = fail;
    r.worst_pass = pass;
    ++r.lowered;
  };
  auto through = [&](std::size_t from) {
    for (std::size_t p = from; p < parts.size() && f > 0; ++p) {
      const TrialResult t = run(p, f);
      if (!t.pass) lower(p, t);
    }
  };
  through(1);
  // More parts about the one that set the figure (the same run and parity, phases near its).
  if (refine && r.worst > 0 && f > 0) {
    const std::size_t n = parts.size();
    for (TrialSetup& t : refine(r.worst)) parts.push_back(std::move(t));
    r.refined = static_cast<int>(parts.size() - n);
    through(n);
  }
  // The stretch last, at the figure so found.
  if (f > 0) {
    const TrialResult t = run(0, f);
    r.stretch_last = t;
    if (!t.pass) {
      lower(0, t);
      r.stretch_last = r.worst_pass;
    }
  }
  r.figure = f;
  r.at_top = r.worst < 0;
  return r;
}

// ---- the tolerance as an estimated bit error rate ---------------------------------------------------
double prbs31_class_rate(int phase_bins) {
  if (phase_bins < 1) throw std::invalid_argument("prbs31_class_rate: at least one phase bin");
  return 1.0 / (2147483647.0 * phase_bins * 2);
}

SlipFit fit_slip_classes(const std::vector<SlipClass>& classes, const std::vector<double>* weights, double quantum) {
  if (classes.empty()) throw std::invalid_argument("fit_slip_classes: no classes");
  if (!(quantum >= 0) || !std::isfinite(quantum))
    throw std::invalid_argument("fit_slip_classes: the bracket's width must be >= 0");
  if (weights && weights->size() != classes.size())
    throw std::invalid_argument("fit_slip_classes: one weight a class");
  SlipFit f;
  double ss = 0, wdof = 0;
  bool any_width = quantum > 0;
  for (const SlipClass& k : classes)
    for (const double q : k.widths) any_width = any_width || q > 0;
  for (std::size_t c = 0; c < classes.size(); ++c) {
    const SlipClass& k = classes[c];
    const std::string name = "fit_slip_classes: class " + std::to_string(c);
    if (!std::isfinite(k.rate) || k.rate < 0) throw std::invalid_argument(name + "'s rate is negative or not finite");
    if (k.group < 0) throw std::invalid_argument(name + "'s group is negative");
    if (k.thresholds.empty()) throw std::invalid_argument(name + " has no parts");
    if (k.screened && k.thresholds.size() != 1)
      throw std::invalid_argument(name + " is screened and holds more than its one screened level");
    const double w = weights ? (*weights)[c] : 1.0;
    if (!std::isfinite(w) || w < 0) throw std::invalid_argument(name + "'s weight is negative or not finite");
    double m = 0;
    for (const double x : k.thresholds) {
      if (!std::isfinite(x) || x < 0)
        throw std::invalid_argument(name + " has a threshold that is negative or not finite");
      m += x;
    }
    m /= static_cast<double>(k.thresholds.size());
    if (!k.widths.empty() && k.widths.size() != k.thresholds.size())
      throw std::invalid_argument(name + " has not one bracket width a threshold");
    double q2 = 0;  // the mean square of the brackets' widths
    for (std::size_t i = 0; i < k.thresholds.size(); ++i) {
      const double q = k.widths.empty() ? quantum : k.widths[i];
      if (!std::isfinite(q) || q < 0) throw std::invalid_argument(name + " has a bracket width that is negative or not finite");
      q2 += q * q;
    }
    q2 /= static_cast<double>(k.thresholds.size());
    f.mu.push_back(m);
    if (k.screened) continue;
    double s2 = 0;
    for (const double x : k.thresholds) s2 += (x - m) * (x - m);
    const double n1 = static_cast<double>(k.thresholds.size()) - 1;
    ss += w * (s2 - n1 * q2 / 12);
    wdof += w * n1;
    f.realisations += static_cast<long>(k.thresholds.size());
    f.dof += static_cast<long>(k.thresholds.size()) - 1;
  }
  f.weighted_dof = wdof;
  if (!(wdof > 0))
    throw std::invalid_argument("fit_slip_classes: no class in the pool has two realisations: no standard "
                                "deviation");
  const double var = ss / wdof;
  if (!(var > 0))
    throw std::invalid_argument("fit_slip_classes: the thresholds' standard deviation is 0" +
                                std::string(any_width ? " (less the bracket's own spread)" : ""));
  f.sd = std::sqrt(var);
  return f;
}

namespace {
void check_slip_inputs(const std::vector<SlipClass>& classes, const SlipFit& fit, double e_slip, double floor,
                       int group) {
  if (classes.empty() || fit.mu.size() != classes.size() || !(fit.sd > 0) || !std::isfinite(fit.sd))
    throw std::invalid_argument("slip_ber: a fit of these classes (a mean each, an sd > 0)");
  if (!(e_slip > 0) || !std::isfinite(e_slip))
    throw std::invalid_argument("slip_ber: the errors a slip costs must be > 0");
  if (!(floor >= 0) || !std::isfinite(floor)) throw std::invalid_argument("slip_ber: the stretch's mean must be >= 0");
  bool any = false;
  for (const SlipClass& k : classes) {
    if (!std::isfinite(k.rate) || k.rate < 0)
      throw std::invalid_argument("slip_ber: a class's rate is negative or not finite");
    any = any || k.group == group;
  }
  if (!any) throw std::invalid_argument("slip_ber: group " + std::to_string(group) + " has no class");
}
}  // namespace

double slip_ber(const std::vector<SlipClass>& classes, const SlipFit& fit, double e_slip, double floor, double a,
                int group, std::vector<double>* share) {
  check_slip_inputs(classes, fit, e_slip, floor, group);
  if (!std::isfinite(a)) throw std::invalid_argument("slip_ber: a finite SJ");
  double sum = 0;
  if (share) share->assign(classes.size(), 0.0);
  for (std::size_t c = 0; c < classes.size(); ++c) {
    if (classes[c].group != group) continue;
    // Phi(x) = Q(-x): the chance that the threshold lies below a.
    const double term = classes[c].rate * q_func(-(a - fit.mu[c]) / fit.sd) * e_slip;
    if (share) (*share)[c] = term;
    sum += term;
  }
  return floor + sum;
}

SlipSolution solve_slip_ber(const std::vector<SlipClass>& classes, const SlipFit& fit, double e_slip, double floor,
                            double top, int group, double target) {
  check_slip_inputs(classes, fit, e_slip, floor, group);
  if (!(top > 0) || !std::isfinite(top) || !(target > 0) || !std::isfinite(target))
    throw std::invalid_argument("solve_slip_ber: top > 0 and target > 0");
  SlipSolution r;
  auto ber = [&](double a) { return slip_ber(classes, fit, e_slip, floor, a, group); };
  if (ber(top) <= target) {
    r.figure = top;
    r.at_top = true;
  } else if (ber(0.0) > target) {
    r.figure = 0;
  } else {
    double lo = 0, hi = top;  // BER(lo) <= target < BER(hi)
    for (int i = 0; i < 200 && hi - lo > 1e-12 * top; ++i) {
      const double m = 0.5 * (lo + hi);
      (ber(m) <= target ? lo : hi) = m;
    }
    r.figure = lo;
  }
  std::vector<double> share;
  r.ber = slip_ber(classes, fit, e_slip, floor, r.figure, group, &share);
  double sum = 0, best = -1;
  for (std::size_t c = 0; c < share.size(); ++c) {
    if (classes[c].group != group) continue;
    sum += share[c];
    if (share[c] > best) {
      best = share[c];
      r.worst = static_cast<int>(c);
    }
  }
  if (sum > 0) {
    r.worst_share = best / sum;
  } else {
    // Every term below the smallest double: the group's class of the lowest mean.
    double lo = 1e300;
    for (std::size_t c = 0; c < classes.size(); ++c)
      if (classes[c].group == group && fit.mu[c] < lo) {
        lo = fit.mu[c];
        r.worst = static_cast<int>(c);
      }
    r.worst_share = 1;
  }
  return r;
}

namespace {
// Each class's share of its group's slips' sum at the group's figure.
std::vector<double> group_shares(const std::vector<SlipClass>& classes, const SlipFit& f, double e_slip,
                                 const std::vector<double>& floors, double top, double target) {
  std::vector<double> w(classes.size(), 0.0);
  for (std::size_t g = 0; g < floors.size(); ++g) {
    const int gi = static_cast<int>(g);
    const SlipSolution so = solve_slip_ber(classes, f, e_slip, floors[g], top, gi, target);
    std::vector<double> t;
    slip_ber(classes, f, e_slip, 0.0, so.figure, gi, &t);
    double sum = 0;
    for (std::size_t c = 0; c < classes.size(); ++c)
      if (classes[c].group == gi) sum += t[c];
    for (std::size_t c = 0; c < classes.size(); ++c)
      if (classes[c].group == gi) w[c] = sum > 0 ? t[c] / sum : (static_cast<int>(c) == so.worst ? 1.0 : 0.0);
  }
  return w;
}
}  // namespace

SlipFit fit_slip_shares(const std::vector<SlipClass>& classes, double e_slip, const std::vector<double>& floors,
                        double top, double target, std::vector<double>* shares, double quantum) {
  int groups = 0;
  for (const SlipClass& k : classes) groups = std::max(groups, k.group + 1);
  if (floors.size() != static_cast<std::size_t>(groups))
    throw std::invalid_argument("fit_slip_shares: one floor a group (" + std::to_string(groups) + " groups)");
  SlipFit f = fit_slip_classes(classes, nullptr, quantum);
  std::vector<double> w = group_shares(classes, f, e_slip, floors, top, target);
  for (int it = 1; it <= 100; ++it) {
    double wd = 0;
    for (std::size_t c = 0; c < classes.size(); ++c)
      if (!classes[c].screened) wd += w[c] * (static_cast<double>(classes[c].thresholds.size()) - 1);
    if (!(wd > 0)) break;  // no class with a share has two realisations: the unweighted pool
    const SlipFit g = fit_slip_classes(classes, &w, quantum);
    const bool done = std::fabs(g.sd - f.sd) <= 1e-9 * f.sd;
    f = g;
    f.iterations = it;
    w = group_shares(classes, f, e_slip, floors, top, target);
    if (done) break;
  }
  if (shares) *shares = w;
  return f;
}

double BracketRule::width(double lo) const { return std::min(coarse, std::max(floor, fraction * lo)); }

bool BracketRule::valid() const {
  return std::isfinite(coarse) && std::isfinite(fraction) && std::isfinite(floor) && floor > 0 && floor <= coarse &&
         fraction >= 0 && fraction < 1;
}

PartThreshold part_threshold(const TrialSetup& part, double guess, double step, double top, double res,
                             const TrialFn& trial) {
  if (!(res > 0) || !std::isfinite(res)) throw std::invalid_argument("part_threshold: top, res and step > 0");
  return part_threshold(part, guess, step, top, BracketRule::fixed(res), trial);
}

PartThreshold part_threshold(const TrialSetup& part, double guess, double step, double top, const BracketRule& rule,
                             const TrialFn& trial) {
  if (!(top > 0) || !rule.valid() || !(step > 0) || !std::isfinite(top) || !std::isfinite(step) ||
      !std::isfinite(guess) || !trial)
    throw std::invalid_argument("part_threshold: top, res and step > 0, a valid bracket rule (0 < floor <= coarse, "
                                "0 <= fraction < 1), a finite guess and a trial");
  PartThreshold r;
  auto run = [&](double a) {
    ++r.trials;
    return trial(part, a);
  };
  double lo = -1, hi = -1;
  // One trial at a: a pass raises the bracket's lower end, a failure lowers its upper end.
  auto probe = [&](double a) {
    const TrialResult t = run(a);
    if (t.pass) {
      lo = a;
      r.pass = t;
    } else {
      hi = a;
      r.fail = t;
    }
  };
  const double g = std::min(top, std::max(std::min(rule.floor, top), guess));
  probe(g);
  if (hi < 0) {
    // Passed at the guess: step up, the step doubling, until a failure (or the top).
    for (double s = step; hi < 0; s *= 2) {
      if (lo >= top) {
        r.at_top = true;
        r.threshold = top;
        r.pass_at = top;
        return r;
      }
      probe(std::min(top, lo + s));
    }
  } else {
    // Failed at the guess: step down, the step doubling, until a pass (or 0).
    for (double s = step; lo < 0; s *= 2) {
      if (hi <= 0) {
        r.at_zero = true;
        r.threshold = 0;
        r.fail_at = 0;
        return r;
      }
      probe(std::max(0.0, hi - s));
    }
  }
  while (hi - lo > rule.width(lo) * (1 + 1e-9)) probe(0.5 * (lo + hi));
  r.pass_at = lo;
  r.fail_at = hi;
  r.threshold = 0.5 * (lo + hi);
  return r;
}

SlipSearchResult tolerance_slip_search(const std::vector<TrialSetup>& stretches, const SlipSearchSetup& su,
                                       const TrialFn& trial) {
  if (su.classes.empty() || !su.part || !trial || su.realisations < 1 || su.extra < 0 || !(su.top > 0) ||
      !std::isfinite(su.top) || su.steps < 1 || !(su.screen >= 0) || !std::isfinite(su.screen))
    throw std::invalid_argument("tolerance_slip_search: classes, a part maker, a trial, at least one "
                                "realisation a class, extra >= 0, top and res > 0, steps >= 1, a screen >= 0");
  const bool rule_set = su.bracket.coarse != 0 || su.bracket.fraction != 0 || su.bracket.floor != 0;
  if (!rule_set && !(su.res > 0 && std::isfinite(su.res)))
    throw std::invalid_argument("tolerance_slip_search: classes, a part maker, a trial, at least one "
                                "realisation a class, extra >= 0, top and res > 0, steps >= 1, a screen >= 0");
  const BracketRule rule = rule_set ? su.bracket : BracketRule::fixed(su.res);
  if (!rule.valid())
    throw std::invalid_argument("tolerance_slip_search: a bracket rule with 0 < floor <= coarse and 0 <= fraction < 1");
  if (su.realisations < 2 && su.extra < 1)
    throw std::invalid_argument("tolerance_slip_search: two realisations of a class somewhere (for the fit's sd): "
                                "realisations >= 2 or extra >= 1");
  int ng = 0;
  for (const SlipClass& k : su.classes) {
    if (k.group < 0 || !k.thresholds.empty() || k.screened)
      throw std::invalid_argument("tolerance_slip_search: classes with a group >= 0 and no thresholds yet");
    ng = std::max(ng, k.group + 1);
  }
  if (stretches.size() != static_cast<std::size_t>(ng))
    throw std::invalid_argument("tolerance_slip_search: one stretch a group (" + std::to_string(ng) + " groups)");
  SlipSearchResult r;
  const std::size_t nc = su.classes.size();
  r.classes = su.classes;
  r.parts.resize(nc);
  r.groups.resize(static_cast<std::size_t>(ng));
  auto run = [&](const TrialSetup& p, double a) {
    ++r.trials;
    return trial(p, a);
  };
  const TrialFn counted = [&](const TrialSetup& p, double a) { return run(p, a); };
  // (1) Each group's stretch without SJ: a failure there is the eye's or the loop's, not the SJ's.
  std::vector<bool> live(static_cast<std::size_t>(ng), true);
  std::vector<double> floors(static_cast<std::size_t>(ng), 0.0);
  for (int g = 0; g < ng; ++g) {
    SlipGroupResult& gr = r.groups[static_cast<std::size_t>(g)];
    gr.stretch_zero = run(stretches[static_cast<std::size_t>(g)], 0.0);
    gr.stretch_last = gr.stretch_zero;
    floors[static_cast<std::size_t>(g)] = gr.stretch_zero.ber;
    if (!gr.stretch_zero.pass) {
      live[static_cast<std::size_t>(g)] = false;
      gr.set_by_stretch = true;
      gr.stretch_fail = gr.stretch_zero;
    }
  }
  // The live groups' classes only.
  std::vector<std::size_t> idx;
  for (std::size_t c = 0; c < nc; ++c)
    if (live[static_cast<std::size_t>(r.classes[c].group)]) idx.push_back(c);
  r.figure = 0;
  r.worst_group = -1;
  for (int g = 0; g < ng; ++g)
    if (!live[static_cast<std::size_t>(g)]) r.worst_group = g;
  if (idx.empty()) return r;
  std::vector<double> last(static_cast<std::size_t>(ng), su.top / 8), lowest(static_cast<std::size_t>(ng), -1);
  auto record = [&](std::size_t c, const PartThreshold& pt) {
    const std::size_t g = static_cast<std::size_t>(r.classes[c].group);
    r.parts[c].push_back(pt);
    r.classes[c].thresholds.push_back(pt.threshold);
    r.classes[c].widths.push_back(pt.bracket());
    ++r.parts_run;
    // A class whose first part passes at the top holds a lower bound, as a screened one does.
    if (pt.at_top && r.classes[c].thresholds.size() == 1) r.classes[c].screened = true;
    if (!pt.screened && !pt.at_top) {
      last[g] = pt.threshold;
      lowest[g] = lowest[g] < 0 ? pt.threshold : std::min(lowest[g], pt.threshold);
    }
  };
  auto guess_for = [&](std::size_t c) {
    const SlipClass& k = r.classes[c];
    if (!k.thresholds.empty() && !k.screened) {
      double m = 0;
      for (const double x : k.thresholds) m += x;
      return m / static_cast<double>(k.thresholds.size());
    }
    return last[static_cast<std::size_t>(k.group)];
  };
  // The first step from the guess: two brackets at the guess.
  auto step_at = [&](double guess) { return 2 * rule.width(std::min(su.top, std::max(rule.floor, guess))); };
  auto full_part = [&](std::size_t c, int j) {
    const double g = guess_for(c);
    return part_threshold(su.part(static_cast<int>(c), j), g, step_at(g), su.top, rule, counted);
  };
  // (2) The first parts of every class, the first screened.
  for (const std::size_t c : idx)
    for (int j = 0; j < su.realisations; ++j) {
      const double lw = lowest[static_cast<std::size_t>(r.classes[c].group)];
      if (j == 0 && su.screen > 0 && lw > 0 && su.screen * lw < su.top) {
        const double level = su.screen * lw;
        const TrialSetup p = su.part(static_cast<int>(c), 0);
        const TrialResult t = run(p, level);
        if (t.pass) {
          PartThreshold pt;
          pt.screened = true;
          pt.threshold = level;
          pt.pass_at = level;
          pt.pass = t;
          pt.trials = 1;
          record(c, pt);
          r.classes[c].screened = true;
          ++r.screened;
          break;  // a screened class runs no more parts
        }
        const double g = std::min(guess_for(c), level);
        PartThreshold pt = part_threshold(p, g, step_at(g), level, rule, counted);
        pt.trials += 1;
        // (at_top here: it passed at the level after all; its threshold is then the level)
        record(c, pt);
      } else {
        record(c, full_part(c, j));
        if (r.classes[c].screened) break;
      }
    }
  // The fit over the live groups' classes (the others carry no threshold).
  std::vector<SlipClass> lc;
  std::vector<double> lfloors;
  std::vector<int> gmap(static_cast<std::size_t>(ng), -1);
  auto live_fit = [&]() {
    lc.clear();
    lfloors.clear();
    int n = 0;
    for (int g = 0; g < ng; ++g)
      if (live[static_cast<std::size_t>(g)]) {
        gmap[static_cast<std::size_t>(g)] = n++;
        lfloors.push_back(floors[static_cast<std::size_t>(g)]);
      }
    for (const std::size_t c : idx) {
      SlipClass k = r.classes[c];
      k.group = gmap[static_cast<std::size_t>(k.group)];
      lc.push_back(k);
    }
    std::vector<double> w;
    const SlipFit f = fit_slip_shares(lc, su.e_slip, lfloors, su.top, su.target, &w, 0.0);
    return std::make_pair(f, w);
  };
  auto two_somewhere = [&]() {
    for (const std::size_t c : idx)
      if (!r.classes[c].screened && r.classes[c].thresholds.size() >= 2) return true;
    return false;
  };
  // Every class screened (each first part passed at the top): no fit; the slips' figures are
  // the top.
  bool open = false;
  for (const std::size_t c : idx) open = open || !r.classes[c].screened;
  // (3) The extra parts, where they cut the figures' variance most.
  int extra = open ? su.extra : 0;
  if (open && !two_somewhere() && extra > 0) {
    // One realisation everywhere: the class of the lowest threshold gets the second.
    std::size_t best = idx.front();
    for (const std::size_t c : idx)
      if (!r.classes[c].screened && (r.classes[best].screened || r.classes[c].thresholds[0] < r.classes[best].thresholds[0]))
        best = c;
    record(best, full_part(best, static_cast<int>(r.parts[best].size())));
    --extra;
  }
  std::pair<SlipFit, std::vector<double>> fw;
  if (open) fw = live_fit();
  for (int e = 0; e < extra; ++e) {
    std::size_t best = idx.front();
    double gain = -1;
    for (std::size_t i = 0; i < idx.size(); ++i) {
      const SlipClass& k = r.classes[idx[i]];
      if (k.screened) continue;
      const double w = fw.second[i], n = static_cast<double>(k.thresholds.size());
      const double g = w * w / (n * (n + 1));
      if (g > gain) {
        gain = g;
        best = idx[i];
      }
    }
    record(best, full_part(best, static_cast<int>(r.parts[best].size())));
    fw = live_fit();
  }
  // (4) A screened class that matters after all is bisected.
  for (bool again = open; again;) {
    again = false;
    for (std::size_t i = 0; i < idx.size(); ++i) {
      const std::size_t c = idx[i];
      if (!r.classes[c].screened) continue;
      const int g = lc[i].group;
      const SlipSolution so = solve_slip_ber(lc, fw.first, su.e_slip, lfloors[static_cast<std::size_t>(g)], su.top, g, su.target);
      std::vector<double> t;
      slip_ber(lc, fw.first, su.e_slip, 0.0, so.figure, g, &t);
      if (t[i] <= 1e-3 * su.target) continue;
      PartThreshold pt = full_part(c, 0);
      pt.trials += r.parts[c][0].trials;
      r.parts[c].clear();
      r.classes[c].thresholds.clear();
      r.classes[c].widths.clear();
      r.classes[c].screened = false;
      --r.parts_run;
      --r.screened;
      ++r.reopened;
      record(c, pt);
      fw = live_fit();
      again = true;
      break;
    }
  }
  // (5) Each live group's figure, its stretch there, and the figure with the final floors.
  for (int g = 0; g < ng; ++g) {
    if (!live[static_cast<std::size_t>(g)]) continue;
    SlipGroupResult& gr = r.groups[static_cast<std::size_t>(g)];
    const int lg = gmap[static_cast<std::size_t>(g)];
    if (open) {
      gr.solution = solve_slip_ber(lc, fw.first, su.e_slip, lfloors[static_cast<std::size_t>(lg)], su.top, lg, su.target);
    } else {
      gr.solution.figure = su.top;
      gr.solution.at_top = true;
    }
    gr.slip_figure = gr.solution.figure;
    gr.figure = gr.slip_figure;
    gr.at_top = gr.solution.at_top;
    gr.floor = gr.stretch_zero.ber;
    if (gr.figure <= 0) continue;
    const TrialResult t = run(stretches[static_cast<std::size_t>(g)], gr.figure);
    gr.stretch_last = t;
    if (t.pass) {
      floors[static_cast<std::size_t>(g)] = t.ber;
      gr.floor = t.ber;
      continue;
    }
    // To top / 2^steps, and no coarser than the parts' bracket at its lower end.
    const double res = su.top / std::ldexp(1.0, su.steps);
    double lo = 0, hi = gr.figure;
    TrialResult fail = t, pass = gr.stretch_zero;
    while (hi - lo > std::min(res, rule.width(lo)) * (1 + 1e-9)) {
      const double m = 0.5 * (lo + hi);
      const TrialResult x = run(stretches[static_cast<std::size_t>(g)], m);
      if (x.pass) {
        lo = m;
        pass = x;
      } else {
        hi = m;
        fail = x;
      }
    }
    gr.set_by_stretch = true;
    gr.at_top = false;
    gr.figure = lo;
    gr.floor = pass.ber;
    gr.stretch_last = pass;
    gr.stretch_fail = fail;
    gr.stretch_fail_at = hi;
  }
  // The final fit with the stretches' means at their figures, and the figures solved again
  // (never above where the stretch passed).
  if (open) {
    fw = live_fit();
    r.fit = fw.first;
    r.fit.mu.assign(nc, 0.0);
    for (std::size_t i = 0; i < idx.size(); ++i) r.fit.mu[idx[i]] = fw.first.mu[i];
  }
  for (int g = 0; g < ng; ++g) {
    if (!live[static_cast<std::size_t>(g)] || !open) continue;
    SlipGroupResult& gr = r.groups[static_cast<std::size_t>(g)];
    const int lg = gmap[static_cast<std::size_t>(g)];
    SlipSolution so = solve_slip_ber(lc, fw.first, su.e_slip, lfloors[static_cast<std::size_t>(lg)], su.top, lg, su.target);
    so.worst = so.worst >= 0 ? static_cast<int>(idx[static_cast<std::size_t>(so.worst)]) : -1;
    gr.solution = so;
    if (!gr.set_by_stretch && gr.figure > 0) {
      gr.figure = std::min(gr.figure, so.figure);
      gr.at_top = so.at_top && gr.figure >= su.top;
    }
  }
  r.figure = 1e300;
  r.at_top = true;
  for (int g = 0; g < ng; ++g) {
    const SlipGroupResult& gr = r.groups[static_cast<std::size_t>(g)];
    if (gr.figure < r.figure) {
      r.figure = gr.figure;
      r.worst_group = g;
    }
    r.at_top = r.at_top && gr.at_top;
  }
  return r;
}

namespace {

// The locked state a tolerance search starts from.
struct LockState {
  int band = 0;
  double v2 = 0, v1 = 0;
};

// ---- (3) the lane's start, for the clock wander ------------------------------------------------------
constexpr int kWanderStarts = 16;
WanderFigures lane_wander(const Settings& s, const LaneWindow& lw, unsigned lane_seed, int band,
                          double vctl, double release_shift, long& bits_run) {
  Settings sw = s;
  sw.prbs = 7;
  sw.rj = 0;
  LinkConfig c = link_config(sw, 0.0, false, 200);
  c.data.t0 = LaneWindow::kT0;
  c.data.hold_level = 0.5;
  c.data.prbs_seed = lane_seed;
  c.ring.stage_jitter = 0;
  c.ring.t_ripple0 = lw.ripple0;
  Link L(s.blocks, c);
  L.set_band(band);
  L.filter().set_state(vctl, vctl);
  L.set_preset(0);
  L.set_div_reset(true);
  std::vector<double> rise, fall;
  L.on_edge = [&](double t, int q) {
    if ((q == 0 || q == 2) && t >= lw.from && t <= lw.to) (q == 0 ? rise : fall).push_back(t);
  };
  L.run_to(LaneWindow::kGo);
  L.set_pd_en(1);
  L.run_to(LaneWindow::kGo + release_shift);
  L.set_ring_en(1);
  L.run_to(lw.to + 1e-9);
  bits_run += L.source().bits_sent();
  return clock_wander(rise, fall, kUi, LaneWindow::kT0);
}

int run_impl(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  const Opts o(args, {{"blocks", ""}, {"vdd", ""}, {"offset-ppm", "100"}, {"rj-ps", "0.7"},
                      {"sj-hz", "4e6"}, {"ripple-vpp", "0.025"}, {"ripple-stretch-vpp", "0.05"},
                      {"ripple-hz", "10e6"}, {"seed", "1"}, {"eye-bits", "504"}, {"trace", ""},
                      {"prbs", "31"}, {"lock-bound-cycles", "12500"}, {"jtol-bits", "500000"},
                      {"jtol-settle-bits", "20000"}, {"jtol-steps", "10"},
                      {"jtol-run-phases", "24"}, {"jtol-run-refine", "48"},
                      {"jtol-estimate", "ber"}, {"jtol-run-realisations", "1"}, {"jtol-run-extra", "400"},
                      {"jtol-run-resolution-uipp", "0.5"}, {"jtol-run-resolution-fraction", "0.125"},
                      {"jtol-run-resolution-floor-uipp", "0.025"}, {"jtol-run-screen", "2"}, {"jtol-thresholds", ""},
                      {"jtol-run-settle-bits", "4000"},
                      {"jtol-run-lead-bits", "1000"}, {"jtol-run-tail-bits", "1000"},
                      {"jtol-max-uipp", "64"}, {"r1-ohm", ""}, {"c1-f", ""}, {"icp-a", ""}, {"figures", "all"}});
  const std::clock_t cpu0 = std::clock();
  Settings s;
  s.vdd = o.num("vdd");
  if (!(s.vdd > 0.5 && s.vdd < 2)) throw UsageError("--vdd must be the corner's vdd (0.5 to 2 V)");
  s.offset_ppm = std::fabs(o.num("offset-ppm"));
  s.rj = o.num("rj-ps") * 1e-12;
  s.sj_hz = o.num("sj-hz");
  s.ripple_vpp = o.num("ripple-vpp");
  s.ripple_stretch_vpp = o.num("ripple-stretch-vpp");
  s.ripple_hz = o.num("ripple-hz");
  s.seed = static_cast<unsigned long>(o.integer("seed", 0, 1000000000));
  s.eye_bits = static_cast<int>(o.integer("eye-bits", 16, 1000000));
  s.prbs = static_cast<int>(o.integer("prbs", 7, 31));
  if (s.prbs != 7 && s.prbs != 31) throw UsageError("--prbs must be 7 or 31");
  s.lock_bound = o.integer("lock-bound-cycles", 100, 10000000);
  const std::string& figures = o.str("figures");
  if (figures != "all" && figures != "lane") throw UsageError("--figures must be all or lane");
  const bool lane_only = figures == "lane";
  s.jtol_bits = o.integer("jtol-bits", 1000, 100000000);
  s.jtol_settle = o.integer("jtol-settle-bits", 1000, 100000000);
  s.run_phases = static_cast<int>(o.integer("jtol-run-phases", 0, 360));
  s.run_refine = static_cast<int>(o.integer("jtol-run-refine", 0, 10000));
  {
    const std::string& e = o.str("jtol-estimate");
    if (e != "ber" && e != "min") throw UsageError("--jtol-estimate must be ber or min");
    s.ber_estimate = e == "ber";
  }
  s.run_realisations = static_cast<int>(o.integer("jtol-run-realisations", 1, 1000));
  s.run_extra = static_cast<int>(o.integer("jtol-run-extra", 0, 100000));
  if (s.ber_estimate && s.run_realisations < 2 && s.run_extra < 1)
    throw UsageError("--jtol-run-realisations 1 needs --jtol-run-extra 1 or more (the fit's sd needs a "
                     "class with two realisations)");
  s.run_res = o.num("jtol-run-resolution-uipp");
  s.run_res_fraction = o.num("jtol-run-resolution-fraction");
  s.run_res_floor = o.num("jtol-run-resolution-floor-uipp");
  s.run_screen = o.num("jtol-run-screen");
  if (!(s.run_screen == 0 || s.run_screen > 1))
    throw UsageError("--jtol-run-screen must be 0 (no screen) or above 1");
  s.placement.settle = o.integer("jtol-run-settle-bits", 1000, 100000000);
  s.placement.lead = o.integer("jtol-run-lead-bits", 0, 100000000);
  s.placement.tail = o.integer("jtol-run-tail-bits", 100, 100000000);
  if (s.run_phases > 0 && s.prbs != 31)
    throw UsageError("--jtol-run-phases places PRBS31's runs: with --prbs 7 give 0");
  s.jtol_steps = static_cast<int>(o.integer("jtol-steps", 1, 40));
  s.jtol_max = o.num("jtol-max-uipp");
  if (s.rj < 0 || s.sj_hz <= 0 || s.ripple_vpp < 0 || s.ripple_stretch_vpp < 0 ||
      s.ripple_hz <= 0 || s.jtol_max <= 0)
    throw UsageError("--rj-ps, --ripple-vpp and --ripple-stretch-vpp must be >= 0; --sj-hz, "
                     "--ripple-hz and --jtol-max-uipp > 0");
  if (!(s.run_res > 0) || s.run_res > s.jtol_max)
    throw UsageError("--jtol-run-resolution-uipp must be > 0 and at most --jtol-max-uipp");
  if (!(s.run_res_fraction >= 0) || !(s.run_res_fraction < 1))
    throw UsageError("--jtol-run-resolution-fraction must be >= 0 and below 1");
  if (!(s.run_res_floor > 0))
    throw UsageError("--jtol-run-resolution-floor-uipp must be > 0");
  s.run_res_floor = std::min(s.run_res_floor, s.run_res);  // never wider than the widest bracket
  if (o.given("r1-ohm")) s.r1 = o.num("r1-ohm");
  if (o.given("c1-f")) s.c1 = o.num("c1-f");
  if (o.given("icp-a")) s.icp = o.num("icp-a");
  if ((o.given("r1-ohm") && s.r1 <= 0) || (o.given("c1-f") && s.c1 <= 0) ||
      (o.given("icp-a") && s.icp <= 0))
    throw UsageError("--r1-ohm, --c1-f and --icp-a must be > 0");
  // --figures lane reads no pushing.txt: the lane's model phase runs no pushing runs, and the
  // training and the eye use none of it (the ripple term is ripple.txt's)
  s.blocks = read_blocks(o.str("blocks"), !lane_only);
  {
    std::string d = o.str("blocks");
    if (!d.empty() && d.back() != '/') d += '/';
    s.ripple = read_ripple(d + "ripple.txt");
    if (s.blocks.has_pushing &&
        (s.ripple.band != s.blocks.pushing.band || std::fabs(s.ripple.vfine - s.blocks.pushing.vfine) > 1e-6))
      throw BlockError(d + "ripple.txt: band " + std::to_string(s.ripple.band) + ", vfine " + fmt(s.ripple.vfine) +
                       " V: not pushing.txt's pick (band " + std::to_string(s.blocks.pushing.band) + ", vfine " +
                       fmt(s.blocks.pushing.vfine) + " V)");
  }
  const Blocks& B = s.blocks;
  Figures fig;
  long bits_run = 0;

  // ---- the block figures the model runs with ----
  const double r1 = s.r1 > 0 ? s.r1 : B.lf.r1, c1 = s.c1 > 0 ? s.c1 : B.lf.c1;
  const double icp_up = s.icp > 0 ? s.icp : B.cp.icp_up, icp_dn = s.icp > 0 ? s.icp : B.cp.icp_dn;
  if (s.r1 > 0 || s.c1 > 0 || s.icp > 0)
    fig.comment("loop study: R1 " + fmt(r1) + " ohm, C1 " + fmt(c1) + " F, Icp " + fmt(icp_up) +
                " / " + fmt(icp_dn) + " A replace the block runs' " + fmt(B.lf.r1) + " ohm, " +
                fmt(B.lf.c1) + " F, " + fmt(B.cp.icp_up) + " / " + fmt(B.cp.icp_dn) + " A");
  {
    const double ct = c1 + B.lf.c2;
    std::string tab;
    for (std::size_t k = 0; k < B.cp_vctl.vctl.size(); ++k)
      tab += (k ? ", " : "") + fmt(B.cp_vctl.vctl[k]) + " V " + fmt(B.cp_vctl.icp_up[k]) + " / " +
             fmt(B.cp_vctl.icp_dn[k]) + " A";
    fig.comment("blocks: R1 " + fmt(r1) + " ohm, C1 " + fmt(c1) + " F, C2 " + fmt(B.lf.c2) +
                " F; Icp up/dn at 1.2 V " + fmt(icp_up) + " / " + fmt(icp_dn) + " A" +
                (s.icp > 0 ? " at every vctl (loop study)"
                           : ", taken at the present vctl from cp_vctl.txt (" + tab +
                                 "; linear, held at the ends)") +
                "; pump latency up " + fmt(B.cp.latency) + " s, dn " + fmt(B.cp.latency_dn) +
                " s, each plus the PD's " + fmt(B.pd.delay) + " s (pd.txt); trim steps " +
                fmt(B.cp.trim_dv_up) + " / -" + fmt(B.cp.trim_dv_dn) + " V, the model's vctl "
                "moves by these (itrim x 6.4 ns / (C1 + C2) = " +
                fmt(B.cp.itrim_up * kTrimPulse / ct) + " / -" + fmt(B.cp.itrim_dn * kTrimPulse / ct) +
                " V, the check beside them); preset " + fmt(B.cp.preset_ohm) + " ohm (cp.txt) to vref " +
                fmt(B.cp.preset_v) + " V (cp.txt preset_v; vdd " + fmt(s.vdd) + " V)");
    const double qr = 0.25 + B.iq.error_deg / 360.0;
    fig.comment("ring edges (iq.txt): I rises at 0, Q rises at " + fmt(qr, 4) + " (I/Q error " +
                fmt(B.iq.error_deg, 4) + " deg), I falls at " + fmt(B.iq.duty_i, 4) + ", Q falls at " +
                fmt(qr + B.iq.duty_q, 4) + " of the period");
    fig.comment("sampler: threshold 0 V, no offset (an assumption: the block runs have no "
                "mismatch); supply: the ripple is on vcc only, through the ring's response at the "
                "ripple's frequency (ripple.txt: " + fmt(s.ripple.hz_per_v) + " Hz/V of the die's vcc at " +
                fmt(s.ripple.phase_deg) + " deg, the die's vcc " + fmt(s.ripple.die_per_source) + " x the "
                "source's at " + fmt(s.ripple.die_phase_deg) + " deg; band " + std::to_string(s.ripple.band) +
                "), not the DC pushing; the model applies no vdd ripple (pushing_vdd_mhz_per_v is "
                "printed, not applied)");
    const StepResponse sr(B.pulse);
    fig.comment("pulse: the superposed all-high level " + fmt(sr.s_inf()) + " V above the all-low one (" +
                fmt(sr.s_inf() / (-2 * B.pulse.v_low), 3) + " of -2 v_low, 1 for a symmetric linear front end); "
                "the pulse summed one UI apart moves by " + fmt(100 * sr.ripple_share(), 3) +
                " % over a UI's phases (0 for a linear front end: superposition's error on long runs)");
    fig.comment("ring jitter: stage " + fmt(B.jitter.stage_jitter) + " s rms, period sigma_T = "
                "sqrt(2 x " + std::to_string(B.jitter.stages) + ") x stage = " +
                fmt(std::sqrt(2.0 * B.jitter.stages) * B.jitter.stage_jitter) + " s");
  }

  // ---- (1) training from reset at every start band, both signs of the offset ----
  LockState lock_state[2];
  bool lock_ok[2] = {false, false};
  const double bound_us = static_cast<double>(s.lock_bound) * kRefPeriod * 1e6;
  std::vector<TrainRecord> records;
  std::string per_band;
  for (int sign = 0; sign < (lane_only ? 1 : 2); ++sign) {
    const double off = sign == 0 ? s.offset_ppm : -s.offset_ppm;
    for (int sb = 0; sb < kBands; ++sb) {
      if (lane_only && sb != 3) continue;  // --figures lane: the lane's start alone
      LinkConfig c = link_config(s, off, true, static_cast<std::uint64_t>(10 * sign + sb));
      Link L(B, c);
      std::ofstream trace_file;
      TraceFn tf;
      const bool tracing = o.given("trace") && sign == 0 && sb == 3;
      if (tracing) {
        trace_file.open(o.str("trace"));
        if (!trace_file) throw BlockError("cannot write " + o.str("trace"));
        trace_file << "time_s state band count_error vctl_v\n";
        tf = [&](double t, std::uint32_t st, std::uint32_t cn, double v) {
          trace_file << fmt(t, 9) << " " << reg::status_state(st) << " " << reg::status_band(st)
                     << " " << (reg::count_n(cn) - reg::count_w(cn)) << " " << fmt(v, 7) << "\n";
        };
      }
      const std::uint32_t cw = reg::ctrl_word(sb, s.prbs == 31 ? 1 : 0, reg::kAuto);
      const TrainResult r = train(L, cw, s.lock_bound, tracing ? &tf : nullptr);
      if (tracing) {
        trace_file.close();
        if (!trace_file) throw BlockError("cannot write " + o.str("trace"));
      }
      bits_run += L.source().bits_sent();
      TrainRecord rec;
      rec.sign = sign;
      rec.start_band = sb;
      rec.locked = r.locked;
      rec.lock_us = r.lock_s * 1e6;
      rec.handovers = r.handovers;
      rec.locked_band = r.band;
      records.push_back(rec);
      double te = 0;
      for (const auto& h : r.handovers) te = std::max(te, std::fabs(h.f / kRingTarget - 1) * 1e6);
      per_band += " " + std::string(sign ? "-" : "+") + std::to_string(sb) + ":" +
                  (r.locked ? fmt(rec.lock_us, 3) + "us/" : "no lock/") +
                  (r.handovers.empty() ? "no hand-over" : fmt(te, 3) + "ppm");
    }
    if (lane_only) break;
    // The locked state for the tolerance: start band 3, hold mode, 2 us after lock.
    LinkConfig c = link_config(s, off, true, static_cast<std::uint64_t>(100 + sign));
    Link L(B, c);
    const TrainResult r = train(L, reg::ctrl_word(3, s.prbs == 31 ? 1 : 0, reg::kHold), s.lock_bound, nullptr);
    if (r.locked) {
      L.run_to(L.now() + 2e-6);
      lock_state[sign] = {L.outputs().band, L.filter().vctl(), L.filter().vc1()};
      lock_ok[sign] = L.outputs().lock == 1;
    }
    bits_run += L.source().bits_sent();
  }
  const TrainingFigures tfig = training_figures(records, bound_us);
  const int handover_band = tfig.handover_band, locked_band = tfig.locked_band;
  const double handover_vctl = tfig.handover_vctl;
  fig.comment("training at each start band (+/- offset: lock time / worst trim error):" + per_band);
  if (!tfig.all_locked)
    fig.comment("a start band did not lock within " + std::to_string(s.lock_bound) +
                " cycles of clk_ref: lock_us prints that bound");
  if (!tfig.all_handed) fig.comment("a start band never handed over: trim_error_ppm prints 1e6");

  // ---- (3) static figures and the lane-like runs ----
  const auto cov = ring_coverage(B.tuning, kRingTarget);
  const StepResponse step(B.pulse);
  const LaneWindow lw(s.eye_bits);
  const unsigned lane_seed = static_cast<unsigned>(s.seed % 127 + 1);
  const EyeFigures eye = pulse_eye(step, 7, lane_seed, LaneWindow::kT0, 0.5, lw.from, lw.to, kUi / 200, 127);
  if (eye.closed) fig.comment("the sampler input never crosses 0 V in the lane's window: eye width 0");
  if (lane_only) {
    // --figures lane: what benches/lane/lane.sh takes from the model, made by the same code as
    // in the whole run (the same training, salt and seed; the same eye), and nothing else.
    fig.comment("--figures lane: the training from start band 3 at +offset and the lane window's eye "
                "alone; no other start band, no locked state, no wander, no tolerance");
    fig.add_int("handover_band", handover_band);
    fig.add("handover_vctl_v", handover_vctl);
    fig.add("model_eye_width_ui", eye.width_ui);
    fig.add("model_eye_height_mv", eye.height_v * 1e3);
    fig.add_int("bits_simulated", bits_run);
    fig.print(out);
    return 0;
  }
  // The eye for the tolerance: the run's pattern over up to 20000 bits, same definition.
  const long eb = std::min<long>(20000, s.jtol_bits);
  const EyeFigures jeye = pulse_eye(step, s.prbs, lane_seed, 0.0, 0.0, 200 * kUi,
                                    static_cast<double>(200 + eb) * kUi, kUi / 100);
  // Wander in the lane's start: the hand-over codes of start band 3, no random jitter. The
  // lane's own start (the ring released at 0.1 ns), then the same with the release moved by
  // 1/16 of a ring period at a time: the bang-bang loop's path over 504 bits hangs on such
  // details (docs/notes/model-wander-one-sample.md), so the spread of the figure prints too.
  double wander = 1, wander_med = 1, wander_max = 1;
  std::string wander_note;
  if (handover_band >= 0) {
    std::vector<double> ws;
    WanderFigures w0;
    for (int k = 0; k < kWanderStarts; ++k) {
      const WanderFigures w = lane_wander(s, lw, lane_seed, handover_band, handover_vctl,
                                          k * 0.2e-9 / kWanderStarts, bits_run);
      if (k == 0) w0 = w;
      ws.push_back(w.pp_ui);
    }
    wander = ws.front();
    std::sort(ws.begin(), ws.end());
    wander_med = 0.5 * (ws[(ws.size() - 1) / 2] + ws[ws.size() / 2]);
    wander_max = ws.back();
    wander_note = "the lane's start (band " + std::to_string(handover_band) + ", vctl " +
                  fmt(handover_vctl) + " V on both capacitors, ring and loop released at 0.1 ns, "
                  "PRBS7 seed " + std::to_string(lane_seed) + ", no offset, no random jitter, "
                  "ripple steepest at " + fmt(lw.ripple0 * 1e9) + " ns): " +
                  std::to_string(w0.crossings) + " I crossings over " + fmt(lw.from * 1e9) + " to " +
                  fmt(lw.to * 1e9) + " ns, mean phase " + fmt(w0.phase_ui, 3) + " UI" +
                  (w0.slipped ? ", SLIPPING (span over 0.5 UI)" : "") + "; over " +
                  std::to_string(kWanderStarts) + " releases 12.5 ps apart: " + fmt(ws.front(), 3) +
                  " to " + fmt(ws.back(), 3) + " UIpp, median " + fmt(wander_med, 3);
  } else {
    wander_note = "no hand-over at start band 3: no lane start, the wander figures print as 1";
  }
  // Kvco and the bang-bang step at the hand-over.
  if (handover_band >= 0) {
    Ring rg(B.tuning, Ring::Config{});
    const double kv = rg.kvco(handover_band, handover_vctl);
    const double ih = s.icp > 0 ? s.icp : cp_vctl_at(B.cp_vctl.vctl, B.cp_vctl.icp_up, handover_vctl);
    fig.comment("bang-bang step at the hand-over: dF = Icp R1 Kvco = " + fmt(ih) + " x " +
                fmt(r1) + " x " + fmt(kv) + " = " + fmt(ih * r1 * kv) + " Hz (the dissertation, "
                "section 5.1, eq. 5.2)");
  }

  // ---- (2) jitter tolerance ----
  TrialSetup base;
  base.t_eye = eye_centre_delay(B.pulse, jeye.phase_ui);
  base.grid = margin_grid(jeye.closed ? 0.0 : jeye.width_ui);
  base.settle_bits = s.jtol_settle;
  base.bits = s.jtol_bits;
  // PRBS31's longest runs, both polarities and parities, at each of the SJ phases of the grid.
  const std::vector<PlacedRun> placed = placed_run_grid(s.run_phases);
  // --jtol-thresholds: every placed part's threshold (the default estimate), a line each.
  std::ofstream thresholds_file;
  if (o.given("jtol-thresholds")) {
    thresholds_file.open(o.str("jtol-thresholds"));
    if (!thresholds_file) throw BlockError("cannot write " + o.str("jtol-thresholds"));
    thresholds_file << "search sign class kind parity bin phase_deg realisation threshold_uipp trials "
                       "at_top at_zero screened slips_above bracket_uipp expected_errors_above\n";
  }
  // One search (both signs of the offset) at ripple `vpp`; `what` names it in the comment.
  // The stretch's set-up at each sign of the offset (every trial of one part runs with the same
  // seeds, so that only A differs between them).
  auto sign_setup = [&](int sign, double vpp) {
    const double off = sign == 0 ? s.offset_ppm : -s.offset_ppm;
    TrialSetup ts = base;
    ts.link = link_config(s, off, false, 300 + static_cast<std::uint64_t>(sign));
    ts.link.ring.ripple_vpp = vpp;
    ts.band = lock_state[sign].band;
    ts.v2 = lock_state[sign].v2;
    ts.v1 = lock_state[sign].v1;
    return ts;
  };
  // The default estimate's classes: sign (group) x kind (31 ones, 30 zeros) x parity (even, odd)
  // x SJ phase bin, in that order.
  const int nb = s.run_phases;
  auto class_run = [&](int c, int j) {
    const int k = c % (4 * nb);
    PlacedRun r;
    r.ones = k / (2 * nb) == 0;
    r.parity = (k / nb) % 2;
    const int bin = k % nb;
    // Realisation j within its bin: 0 at the bin's centre, the others spread over the bin by the
    // golden ratio's sequence.
    const double x = 0.5 + 0.6180339887498949 * j;
    const double off = x - std::floor(x) - 0.5;
    r.phase = 2 * kPi * (bin + off) / nb;
    r.phase -= 2 * kPi * std::floor(r.phase / (2 * kPi));
    return r;
  };
  auto class_name = [&](int c) {
    const PlacedRun r = class_run(c, 0);
    const int bin = c % nb;
    const double w = 360.0 / nb;
    return "the run of " + std::to_string(prbs31_run_length(r.ones)) + (r.ones ? " ones" : " zeros") +
           " at SJ phases " + fmt(std::fmod(w * bin - 0.5 * w + 360.0, 360.0), 4) + " to " +
           fmt(w * bin + 0.5 * w, 4) + " deg, its last bit " + (r.parity ? "odd" : "even");
  };
  auto slip_search = [&](double vpp, const std::string& what) {
    const int per = 4 * nb;
    std::vector<TrialSetup> stretches{sign_setup(0, vpp), sign_setup(1, vpp)};
    SlipSearchSetup su;
    for (int c = 0; c < 2 * per; ++c) {
      SlipClass k;
      k.rate = prbs31_class_rate(nb);
      k.group = c / per;
      su.classes.push_back(k);
    }
    su.realisations = s.run_realisations;
    su.extra = s.run_extra;
    su.screen = s.run_screen;
    su.top = s.jtol_max;
    su.res = s.run_res;
    su.bracket = BracketRule{s.run_res, s.run_res_fraction, s.run_res_floor};
    su.steps = s.jtol_steps;
    su.part = [&](int c, int j) {
      // Each part its own noise: index j x (classes of a sign) + the class within its sign; a
      // failure for certain (a slip) checked every 200 bits, so that a failing trial stops soon
      // after the run.
      TrialSetup p = placed_run_part(stretches[static_cast<std::size_t>(c / per)], s.placement, class_run(c, j),
                                     static_cast<std::size_t>(j) * static_cast<std::size_t>(per) +
                                         static_cast<std::size_t>(c % per));
      p.check_bits = 200;
      return p;
    };
    const TrialFn trial = [&](const TrialSetup& p, double a) {
      const TrialResult t = tolerance_trial(B, p, a);
      bits_run += t.bits_sent;
      return t;
    };
    const SlipSearchResult sr = tolerance_slip_search(stretches, su, trial);
    std::string note;
    for (int sign = 0; sign < 2; ++sign) {
      const SlipGroupResult& gr = sr.groups[static_cast<std::size_t>(sign)];
      const std::string sg = std::string(sign ? "-" : "+") + fmt(s.offset_ppm) + " ppm";
      long slip_fails = 0, mean_fails = 0, screened = 0, zeros = 0, tops = 0, parts = 0;
      for (int c = sign * per; c < (sign + 1) * per; ++c)
        for (std::size_t j = 0; j < sr.parts[static_cast<std::size_t>(c)].size(); ++j) {
          const PartThreshold& pt = sr.parts[static_cast<std::size_t>(c)][j];
          ++parts;
          if (pt.screened) ++screened;
          else if (pt.at_top) ++tops;
          else if (pt.at_zero) ++zeros;
          else if (pt.fail.slips > 0) ++slip_fails;
          else ++mean_fails;
          if (thresholds_file.is_open()) {
            const PlacedRun r = class_run(c, static_cast<int>(j));
            thresholds_file << what << " " << (sign ? "-" : "+") << " " << c % per << " "
                            << (r.ones ? "ones" : "zeros") << " " << r.parity << " " << c % nb << " "
                            << fmt(r.phase * 180 / kPi, 6) << " " << j << " " << fmt(pt.threshold, 6) << " "
                            << pt.trials << " " << pt.at_top << " " << pt.at_zero << " " << pt.screened << " "
                            << pt.fail.slips << " " << fmt(pt.bracket(), 6) << " " << fmt(pt.fail.sum, 4) << "\n";
          }
        }
      std::string how;
      if (gr.set_by_stretch && gr.figure <= 0 && !gr.stretch_zero.pass) {
        how = "0 UIpp: the ordinary stretch fails without SJ (estimated BER " + fmt(gr.stretch_zero.ber, 3) + ", " +
              std::to_string(gr.stretch_zero.slips) + " slips, " + std::to_string(gr.stretch_zero.errors) +
              " decision errors); no placed run was run";
      } else {
        const SlipSolution& so = gr.solution;
        std::string cls;
        if (so.worst >= 0) {
          const std::size_t w = static_cast<std::size_t>(so.worst);
          cls = class_name(so.worst) + " (mean threshold " + fmt(sr.fit.mu[w], 4) + " UIpp over " +
                std::to_string(sr.classes[w].thresholds.size()) + " parts, " + fmt(100 * so.worst_share, 3) +
                " % of the slips' sum there)";
        }
        if (gr.set_by_stretch)
          how = fmt(gr.figure, 4) + " UIpp, set by the ordinary stretch (it fails at " + fmt(gr.stretch_fail_at, 4) +
                ": estimated BER " + fmt(gr.stretch_fail.ber, 3) + ", " + std::to_string(gr.stretch_fail.slips) +
                " slips) below the slips' figure " + fmt(gr.slip_figure, 4) + " UIpp, whose largest term is " + cls;
        else if (gr.at_top)
          how = "at least " + fmt(gr.figure) + " UIpp (BER " + fmt(so.ber, 3) + " at the search's top, "
                "--jtol-max-uipp; its largest term " + cls + ")";
        else
          how = fmt(gr.figure, 4) + " UIpp, set by " + cls;
        how += "; " + std::to_string(parts) + " parts: " + std::to_string(screened) + " classes screened, " +
               std::to_string(slip_fails) + " failed above their threshold with a slip, " + std::to_string(mean_fails) +
               " by their mean alone, " + std::to_string(tops) + " passed at the top, " + std::to_string(zeros) +
               " failed without SJ; the floor (the stretch's mean) " + fmt(gr.floor, 3);
      }
      const TrialResult& sp = gr.stretch_last;
      note += "; " + sg + ": " + how + "; the ordinary stretch's last trial: estimated BER " + fmt(sp.ber, 3) +
              " (largest per-bit " + fmt(sp.p_max, 3) + "), smallest margin " + fmt(sp.min_margin / kUi, 3) +
              " UI, phase " + fmt(sp.x_lo / kUi, 3) + " to " + fmt(sp.x_hi / kUi, 3) + " UI from the eye's centre, " +
              std::to_string(sp.bits) + " bits, " + std::to_string(sp.errors) + " decision errors, " +
              std::to_string(sp.slips) + " slips";
    }
    std::string fit_note;
    if (sr.fit.sd > 0)
      fit_note = "; the fit: sd " + fmt(sr.fit.sd, 3) + " UIpp pooled over " + std::to_string(sr.fit.realisations) +
                 " thresholds of the classes not screened (" + std::to_string(sr.fit.dof) +
                 " degrees of freedom, " + fmt(sr.fit.weighted_dof, 3) + " weighted by the shares, " +
                 std::to_string(sr.fit.iterations) + " rounds); " + std::to_string(sr.parts_run) + " parts (" +
                 std::to_string(s.run_realisations) + " a class, then " + std::to_string(s.run_extra) +
                 " where they cut the figures' variance most; " + std::to_string(sr.screened) + " classes screened, " +
                 std::to_string(sr.reopened) + " of the screened bisected after all), " + std::to_string(sr.trials) +
                 " trials";
    fig.comment(what + " at ripple " + fmt(vpp) + " Vpp: " +
                (sr.at_top ? "at least " + fmt(sr.figure) + " UIpp (the search's top; the figure prints the top)"
                           : fmt(sr.figure, 4) + " UIpp") +
                fit_note + note);
    return sr.figure;
  };
  auto search = [&](double vpp, const std::string& what) {
    double jtol = 0;
    std::string note;
    if (!lock_ok[0] || !lock_ok[1]) {
      fig.comment(what + ": no locked state to start from: prints 0");
      return 0.0;
    }
    if (s.ber_estimate && s.run_phases > 0) return slip_search(vpp, what);
    jtol = 1e9;
    bool at_top = true;
    for (int sign = 0; sign < 2; ++sign) {
      const std::string sg = std::string(sign ? "-" : "+") + fmt(s.offset_ppm) + " ppm";
      const TrialSetup ts = sign_setup(sign, vpp);
      std::vector<TrialSetup> parts{ts};
      std::vector<PlacedRun> runs{PlacedRun{}};  // runs[i]: part i's run (parts[0]: the stretch)
      std::vector<long> run_end{-1};
      auto add = [&](const PlacedRun& r, std::vector<TrialSetup>& to) {
        long ke = -1;
        to.push_back(placed_run_part(ts, s.placement, r, runs.size() - 1, &ke));
        runs.push_back(r);
        run_end.push_back(ke);
      };
      for (const PlacedRun& r : placed) add(r, parts);
      // The refinement: the worst part's run and parity at run_refine phases spread evenly
      // over one grid step either side of its phase.
      const RefineFn refine = [&](int w) {
        std::vector<TrialSetup> more;
        const PlacedRun c = runs[static_cast<std::size_t>(w)];
        const double step = 2 * kPi / s.run_phases;
        for (int j = 0; j < s.run_refine; ++j) {
          PlacedRun r = c;
          r.phase = c.phase + step * (2 * (j + 0.5) / s.run_refine - 1);
          r.phase -= 2 * kPi * std::floor(r.phase / (2 * kPi));
          add(r, more);
        }
        return more;
      };
      const TrialFn trial = [&](const TrialSetup& p, double a) {
        const TrialResult t = tolerance_trial(B, p, a);
        bits_run += t.bits_sent;
        return t;
      };
      const SearchResult sr = tolerance_search(parts, s.jtol_max, s.jtol_steps, trial,
                                               s.run_phases > 0 && s.run_refine > 0 ? refine : RefineFn());
      auto part_name = [&](int i) {
        if (i <= 0) return std::string("the ordinary stretch");
        const PlacedRun& r = runs[static_cast<std::size_t>(i)];
        return "the run of " + std::to_string(prbs31_run_length(r.ones)) + (r.ones ? " ones" : " zeros") +
               " at SJ phase " + fmt(r.phase * 180 / kPi, 4) + " deg, its last bit " +
               (r.parity ? "odd" : "even") + " (bit " + std::to_string(run_end[static_cast<std::size_t>(i)]) + ")";
      };
      auto why = [&](const TrialResult& t, int i) {
        std::string w = "estimated BER " + fmt(t.ber, 3) + ", " + std::to_string(t.slips) + " slips, " +
                        std::to_string(t.errors) + " decision errors" +
                        (t.stopped ? " in the " + std::to_string(t.bits) + " bits to the certain failure" : "");
        if (t.first_bad_k >= 0 && i > 0)
          w += ", the first bad bit " + std::to_string(t.first_bad_k - run_end[static_cast<std::size_t>(i)]) +
               " bits after the run's last";
        else if (t.first_bad >= 0)
          w += ", the first at bit " + std::to_string(t.first_bad) + " within 64 bits of a run of " +
               std::to_string(t.run_before_bad) + " equal bits";
        return w;
      };
      std::string how;
      const double lo = sr.figure;
      if (sr.at_top) {
        how = "at least " + fmt(lo) + " UIpp (every part passes at the search's top, --jtol-max-uipp)";
      } else {
        at_top = false;
        how = fmt(lo, 4) + " UIpp, set by " + part_name(sr.worst) +
              (lo > 0 ? " (fails at " + fmt(sr.fail_at, 4) + ": "
                      : " (fails without SJ: ") + why(sr.worst_fail, sr.worst) + ")";
      }
      const TrialResult& sp = sr.stretch_last;
      note += "; " + sg + ": " + how + "; " + std::to_string(sr.trials) + " trials over " +
              std::to_string(runs.size()) + " parts (" + std::to_string(sr.refined) +
              " of them the refinement), " + std::to_string(sr.lowered) + " of them lowered the figure" +
              (sr.worst > 0 ? "; that part's last passing trial: estimated BER " + fmt(sr.worst_pass.ber, 3) +
                                  ", the run's largest per-bit " + fmt(sr.worst_pass.marked_p_max, 3) +
                                  ", " + std::to_string(sr.worst_pass.bits) + " bits"
                            : "") +
              "; the ordinary stretch's last trial: estimated BER " + fmt(sp.ber, 3) + " (largest per-bit " +
              fmt(sp.p_max, 3) + "), smallest margin " + fmt(sp.min_margin / kUi, 3) + " UI, phase " +
              fmt(sp.x_lo / kUi, 3) + " to " + fmt(sp.x_hi / kUi, 3) + " UI from the eye's centre, " +
              std::to_string(sp.bits) + " bits, " + std::to_string(sp.errors) + " decision errors, " +
              std::to_string(sp.off_side) + " instants past a noise-free crossing, " +
              std::to_string(sp.slips) + " slips";
      jtol = std::min(jtol, lo);
    }
    fig.comment(what + " at ripple " + fmt(vpp) + " Vpp: " +
                (at_top ? "at least " + fmt(jtol) + " UIpp (the search's top; the figure prints the top)"
                        : fmt(jtol, 4) + " UIpp") + note);
    return jtol;
  };
  fig.comment("jitter tolerance, an estimate at 1e-12 (tolerance_trial): for each decided bit (I rising "
              "and falling) the margins from the sampling instant (the ring's jitter, loop dither, "
              "offset and ripple simulated in it) to the noise-free sampler input's own crossings of "
              "0 V on either side (that bit's pattern and its neighbours' at their starts with the SJ "
              "displacement and the offset, no random jitter; a side with no crossing within " +
              fmt(kMarginCap / kUi) + " UI counts " + fmt(kMarginCap / kUi) + " UI), each side's term "
              "Q(delta*/sigma): delta* the shift of the crossing's main edge that brings the crossing "
              "onto the instant (the margin itself for a lone edge), sigma = rj x sqrt(1 + the other "
              "edges' slopes there squared over the main edge's), rj the data's " + fmt(s.rj * 1e12, 3) +
              " ps (1 - Q(m/sigma) for an instant past a crossing); the ring's jitter is not added: it "
              "is in the instant; the crossings found on a grid of " + fmt(base.grid / kUi, 3) +
              " UI (0.3 of the PRBS eye's " + fmt(jeye.width_ui, 3) + " UI over " + std::to_string(eb) +
              " bits, within 1/16 to 1/4 UI); a part passes when the mean over its decided bits is "
              "<= 1e-12 and it has no slip (decision errors are counted, not gated)");
  const std::string stretch_part =
      "(a) the ordinary stretch, " + std::to_string(s.jtol_settle) + " settle bits (the SJ ramped over their "
      "second half), then " + std::to_string(s.jtol_bits) + " decided bits of PRBS" + std::to_string(s.prbs) +
      " from register " + std::to_string(s.seed % 127 + 1);
  const std::string run_part =
      "PRBS31 started (its register stepped back from the one that ends the run) so that its longest run of "
      "31 ones, or of 30 zeros, with the stretch of few transitions after it, has its middle at the part's SJ "
      "phase (0: the SJ delay's steepest rise, 180 its steepest fall), its last bit even or odd (the half-rate "
      "PD compares only the transitions after the bits decided at I rising), each part " +
      std::to_string(s.placement.settle) + " settle bits, the run the first at its phase " +
      std::to_string(s.placement.lead) + " or more bits after them, " + std::to_string(s.placement.tail) +
      " bits decided after it, its own random jitter and ring noise";
  if (s.ber_estimate && s.run_phases > 0) {
    fig.comment("jitter tolerance, the estimate (--jtol-estimate ber): the SJ A at which BER(A) = the ordinary "
                "stretch's mean estimated error probability + sum over the classes c of rate_c x P_slip,c(A) x "
                "E_slip reaches 1e-12, for each sign of the offset (the worse prints); " + stretch_part +
                "; (b) the placed runs' classes: the run of 31 ones or of 30 zeros x " + std::to_string(s.run_phases) +
                " SJ phase bins of " + fmt(360.0 / s.run_phases, 4) + " deg (centred on 360 i / " +
                std::to_string(s.run_phases) + ") x the parity of its last bit, " +
                std::to_string(4 * s.run_phases) + " classes a sign; each part " + run_part +
                ", at a phase spread over its bin; rate_c = 1 / ((2^31 - 1) x " + std::to_string(s.run_phases) +
                " x 2) = " + fmt(prbs31_class_rate(s.run_phases), 4) + " a bit (each longest run once in a "
                "period of PRBS31, its phase uniform over the SJ's cycle, its parity alternating between "
                "periods, the period being odd)");
    fig.comment("jitter tolerance, what the estimate assumes: E_slip = " + fmt(kSlipErrors) + " errors a slip "
                "(what the slice's PRBS31 checker, harx_prbs_chk, counts for one bit dropped or repeated: the "
                "words from the slip to the one that drops its sync, more than 32 errors in a word or 128 in a "
                "block of 8, and the two after it, the mean over the slip's place in the word; counted by the "
                "Verilated checker in the model, test model.slip; a slip that the loop repeats after the "
                "checker's resync costs more, which the figure does not count); a part fails at A when its "
                "trial has a slip or its mean above 1e-12 (either counts as a slip: a part that fails by its "
                "mean alone, its sampling phase at the eye's edge, is charged E_slip, an upper bound of what "
                "it costs: such a part's expected errors there lie far below E_slip and it slips a few "
                "brackets above, so the charge counts that slip a little early; test model.jtol_limit); "
                "P_slip,c(A) = Phi((A - mu_c) / sd) from a normal fitted to the thresholds: mu_c each "
                "class's mean threshold, one sd pooled over the classes weighted by their shares of their "
                "sign's slip sum at its figure, less each threshold's own bracket's spread (its width^2 / 12); "
                "each threshold the middle of a bracket found by bisection over 0.." + fmt(s.jtol_max) +
                " UIpp, bisected until it is at most min(" + fmt(s.run_res, 3) + ", max(" + fmt(s.run_res_floor, 3) +
                ", " + fmt(s.run_res_fraction, 3) + " x its lower end)) UIpp (a class's "
                "part that passes at the top counts the top); " + std::to_string(s.run_realisations) +
                " part(s) a class first (its first tried first at " + fmt(s.run_screen) + " x its sign's "
                "lowest threshold so far: a pass there screens the class at that level, a lower bound, unless "
                "its term at the figure then exceeds 1e-3 of 1e-12), then " + std::to_string(s.run_extra) +
                " parts each where it cuts the figures' variance most; BER(A) = 1e-12 solved on the fitted "
                "curves; the stretch tried at that figure (its mean the floor; a failure there makes its own "
                "bisection to " + fmt(s.jtol_max / std::ldexp(1.0, s.jtol_steps), 3) +
                " UIpp, or the parts' bracket at its lower end where that is narrower, the figure); sj " + fmt(s.sj_hz) + " Hz, ripple at " + fmt(s.ripple_hz) + " Hz");
  } else {
    fig.comment("jitter tolerance, the trial's parts (--jtol-estimate min): " + stretch_part + "; " +
                (placed.empty()
                     ? std::string("(b) no placed runs (--jtol-run-phases 0)")
                     : "(b) " + std::to_string(placed.size()) + " placed runs at " + std::to_string(s.run_phases) +
                           " SJ phases 360 i / " + std::to_string(s.run_phases) + " deg, both kinds and parities: " +
                           run_part + "; then " + std::to_string(s.run_refine) + " more parts of the run and "
                           "parity that set the figure, at phases spread over one grid step either side of its") +
                "; the tolerance is the smallest threshold of the parts, by bisection over A in 0.." +
                fmt(s.jtol_max) + " UIpp to " + fmt(s.jtol_max / std::ldexp(1.0, s.jtol_steps), 3) +
                " UIpp (each part tried at the figure so far, bisected below it when it fails; the "
                "stretch first at 0 and last at the figure), sj " + fmt(s.sj_hz) + " Hz, ripple at " +
                fmt(s.ripple_hz) + " Hz, both signs of the offset, the worse prints; the threshold of a "
                "placed run moves with the loop's state at the run (the ring's and the data's noise), "
                "so the figure is the worst of the placements run");
  }
  const std::clock_t jtol_cpu0 = std::clock();
  const long jtol_bits0 = bits_run;
  const double jtol = search(s.ripple_vpp, "jtol_uipp");
  const double jtol_stretch = search(s.ripple_stretch_vpp, "jtol_ripple_stretch_uipp");
  fig.comment("jitter tolerance's cost: " + fmt(static_cast<double>(std::clock() - jtol_cpu0) / CLOCKS_PER_SEC, 4) +
              " CPU s and " + std::to_string(bits_run - jtol_bits0) + " simulated bits for both searches");
  fig.comment("clock wander: " + wander_note);
  // Pushing: the band of pushing.txt against the locked band.
  if (locked_band < 0)
    fig.comment("start band 3 did not lock: pushing.txt's band " + std::to_string(B.pushing.band) +
                " is not checked against a locked band");
  else if (locked_band == B.pushing.band)
    fig.comment("pushing.txt's band " + std::to_string(B.pushing.band) + " is the locked band");
  else
    fig.comment("pushing.txt's band " + std::to_string(B.pushing.band) + " is NOT the locked band " +
                std::to_string(locked_band) + ": the pushing figure is at band " +
                std::to_string(B.pushing.band));

  if (thresholds_file.is_open()) {
    thresholds_file.close();
    if (!thresholds_file) throw BlockError("cannot write " + o.str("jtol-thresholds"));
  }
  const double cpu = static_cast<double>(std::clock() - cpu0) / CLOCKS_PER_SEC;
  fig.add("lock_us", tfig.lock_us);
  fig.add("trim_error_ppm", tfig.trim_error_ppm);
  fig.add_int("handover_band", handover_band);
  fig.add("handover_vctl_v", handover_vctl);
  fig.add("jtol_uipp", jtol);
  fig.add("jtol_ripple_stretch_uipp", jtol_stretch);
  fig.add("ring_low_ghz", cov.first * 1e-9);
  fig.add("ring_high_ghz", cov.second * 1e-9);
  fig.add("pushing_mhz_per_v", std::fabs(B.pushing.dfdvcc_hz_per_v) * 1e-6);
  fig.add("pushing_vdd_mhz_per_v", std::fabs(B.pushing.dfdvdd_hz_per_v) * 1e-6);
  fig.add_int("pushing_band", B.pushing.band);
  fig.add_int("locked_band", locked_band);
  fig.add("ctle_boost_db", B.ctle.boost_db);
  fig.add("model_eye_width_ui", eye.width_ui);
  fig.add("model_eye_height_mv", eye.height_v * 1e3);
  fig.add("model_clock_wander_uipp", wander);
  fig.add("model_clock_wander_median_uipp", wander_med);
  fig.add("model_clock_wander_max_uipp", wander_max);
  fig.add("bits_per_cpu_s", cpu > 0 ? static_cast<double>(bits_run) / cpu : 0);
  fig.add_int("bits_simulated", bits_run);
  fig.print(out);
  (void)err;
  return 0;
}

}  // namespace

std::string model_help() {
  return "harx-model --blocks DIR --vdd V [--offset-ppm 100] [--rj-ps 0.7] [--sj-hz 4e6]\n"
         "           [--ripple-vpp 0.025] [--ripple-stretch-vpp 0.05] [--ripple-hz 10e6] [--seed 1]\n"
         "           [--eye-bits 504] [--trace FILE] [--prbs 31] [--lock-bound-cycles 12500]\n"
         "           [--jtol-bits 500000] [--jtol-settle-bits 20000] [--jtol-steps 10]\n"
         "           [--jtol-max-uipp 64] [--jtol-run-phases 24] [--jtol-estimate ber]\n"
         "           [--jtol-run-realisations 1] [--jtol-run-extra 400] [--jtol-run-resolution-uipp 0.5]\n"
         "           [--jtol-run-resolution-fraction 0.125] [--jtol-run-resolution-floor-uipp 0.025]\n"
         "           [--jtol-run-screen 2] [--jtol-run-refine 48] [--jtol-thresholds FILE]\n"
         "           [--jtol-run-settle-bits 4000] [--jtol-run-lead-bits 1000]\n"
         "           [--jtol-run-tail-bits 1000] [--r1-ohm X] [--c1-f X] [--icp-a X]\n"
         "           [--figures all|lane]\n";
}

int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  try {
    return run_impl(args, out, err);
  } catch (const UsageError& e) {
    err << "harx-model: " << e.what() << "\n" << model_help();
    return 2;
  } catch (const std::exception& e) {
    err << "harx-model: error: " << e.what() << "\n";
    return 1;
  }
}

}  // namespace model
}  // namespace harx
