// harx-model: the model's run (harx-model) and the pieces of it that the logic's bench shares.
#pragma once
#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "link.hpp"

namespace harx {
namespace model {

// The lane bench's counts (benches/lane/lane.sh), which the model's lane-like runs follow:
// the driver's first bit at 0.5 ns, the channel's delay taken as 3.4 ns, 120 bits of settle,
// 63 edges of 1.25 GHz (504 bits) compared, 1.6 ns from the sampler to the streams, the ring
// and the loop released at 0.1 ns; the eye and the wander are measured over the bits that the
// compared window carries at the sampler.
struct LaneWindow {
  static constexpr double kT0 = 0.5e-9, kChannelDelay = 3.4e-9, kPipe = 1.6e-9, kGo = 0.1e-9;
  static constexpr int kSettleBits = 120, kComparedBits = 504;
  double from = 0, to = 0, ripple0 = 0;  // the eye's window and the ripple's steepest slope
  explicit LaneWindow(int bits = kComparedBits);
};

// Reset, then CTRL written in the first cycles after reset (which restarts the sequence).
// rst_n is released at kResetCycles of clk_ref and CTRL is written kWriteCycles later.
constexpr int kResetCycles = 4, kWriteCycles = 4;
void start_logic(Link& link, std::uint32_t ctrl_value);

struct TrainResult {
  bool locked = false;
  double lock_s = 0;  // reset release to lock rising
  std::vector<Link::Handover> handovers;
  int band = -1;      // at lock
  double v2 = 0, v1 = 0;
  bool cal_fail = false;
};
// From reset with CTRL = ctrl_value, until lock rises or bound_cycles of clk_ref after the
// reset's release. trace (optional) is called between register polls with
// (time, STATUS, COUNT, vctl); with it the run polls STATUS and COUNT through the bus.
using TraceFn = std::function<void(double, std::uint32_t, std::uint32_t, double)>;
TrainResult train(Link& link, std::uint32_t ctrl_value, long bound_cycles, const TraceFn* trace);

// One training run's record, and the training figures over all of them: lock_us the worst
// lock time (a run that never locked counts as bound_us), trim_error_ppm the worst
// |f / 5 GHz - 1| over every hand-over of every run (1e6 when a run never handed over), the
// hand-over and locked band of the run at start band 3 and +offset (-1 when it has none).
struct TrainRecord {
  int sign = 0;  // 0: +offset, 1: -offset
  int start_band = 0;
  bool locked = false;
  double lock_us = 0;
  std::vector<Link::Handover> handovers;
  int locked_band = -1;
};
struct TrainingFigures {
  double lock_us = 0, trim_error_ppm = 0;
  bool all_locked = true, all_handed = true;
  int handover_band = -1, locked_band = -1;
  double handover_vctl = 0;
};
TrainingFigures training_figures(const std::vector<TrainRecord>& runs, double bound_us);

// One trial of the jitter tolerance (harx-model's step (2); the estimate's known-answer test
// runs the same): a link with held controls (no logic) from a locked state, the loop closed
// (pd_en = 1), settle_bits of settling (the SJ ramped up over their second half), then `bits`
// bits at SJ a_uipp, each decided bit (I rising and falling) taken against the sent bit nearest
// its eye centre (t_eye after the bit's start, with the SJ displacement) and given its error
// probability by MarginEstimate (analysis.hpp: its margins to the noise-free waveform's own
// crossings, the data's RJ). pass = bits > 0, no slip (a decided bit that is not the next one)
// and mean <= 1e-12. A trial stops early (stopped) once it has failed for certain: a slip, or a
// sum of probabilities above 1e-12 x bits; its mean is then over the bits decided so far.
struct TrialSetup {
  LinkConfig link;           // with_ctrl is forced false
  int band = 0;
  double v2 = 0, v1 = 0;     // the locked state's vctl and C1's voltage
  double t_eye = 0;          // s, a bit's start to its eye centre at the sampler
  long settle_bits = 20000, bits = 50000;
  double grid = kUi / 4;         // s, MarginEstimate's grid (margin_grid)
  bool stop_when_failed = true;  // false: every trial runs its whole count (the estimate's test)
};
struct TrialResult {
  bool pass = false;
  double ber = 1;            // the mean of the decided bits' error probabilities
  double p_max = 0;          // the largest of them
  long bits = 0, errors = 0, slips = 0, off_side = 0, bits_sent = 0;
  bool stopped = false;      // failed for certain before `bits` bits
  // The first decided bit (counted from the measurement's start) with a slip, a decision error
  // or a probability above 1e-9 (-1: none), and the longest run of equal sent bits that ended
  // within the 64 bits before it.
  long first_bad = -1;
  int run_before_bad = 0;
  double x_lo = 0, x_hi = 0; // s, the sampling instant against the eye's centre
  double min_margin = 0;     // s, the smallest margin to a noise-free crossing
};
constexpr double kTolBer = 1e-12;
constexpr double kMarginCap = 2 * kUi;
// The estimate's crossing search steps by margin_grid(eye width): 0.3 of the noise-free
// PRBS eye's width, within UI/16 to UI/4, so that no bit's own opening (at least the eye's
// width) fits between two grid points.
double margin_grid(double eye_width_ui);
TrialResult tolerance_trial(const Blocks& b, const TrialSetup& ts, double a_uipp);
// A bit's start to its eye's centre at the sampler: the eye's phase on the grid, plus the
// whole UIs of delay that put it nearest the pulse's peak.
double eye_centre_delay(const PulseFigures& p, double eye_phase_ui);

// harx-model's command line; returns 0 when every figure was made, 1 when the run could not
// work (an input or a measurement), 2 on a usage error.
int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
std::string model_help();

}  // namespace model
}  // namespace harx
