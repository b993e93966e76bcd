// harx-model: the figures made from the model's waveforms and records: the eye at the sampler
// input (harx-meas eye's definition), the recovered clock's wander (harx-meas wander's
// definition), the estimate of the bit error rate from the sampling phase, and the ring's
// coverage (harx-meas coverage over the fine range).
#pragma once
#include <deque>
#include <utility>
#include <vector>

#include "blocks.hpp"
#include "stages.hpp"

namespace harx {
namespace model {

// Q(x) = P(N(0,1) > x) = erfc(x / sqrt 2) / 2, and its inverse for p in (0, 0.5].
double q_func(double x);
double q_inverse(double p);

// The per-bit error probability of a decision, from its margins to the noise-free waveform's
// own crossings. The noise-free waveform is the sampler input of the channel's kept bits at
// their starts without the random jitter (the offset and the SJ displacement in them):
//   v0(t) = v_low + s_inf * b_(k0-1) + sum_(j >= k0) (b_j - b_(j-1)) s(t - tau_j).
// Its crossings of the threshold are found on a grid of `grid` (s) that runs ahead of the
// decisions and refined by regula falsi (Illinois) to 1e-17 s. For a decision at t_s of the sent
// bit b, with t_L the last crossing at or before t_s and t_R the first after it (each looked for
// out to `cap`; a side with none that near, such as within a run of equal bits, counts the cap):
//   v0(t_s) on b's side:  p = Q((t_s - t_L) / sigma_L) + Q((t_R - t_s) / sigma_R),
//   else:                 p = 1 - Q(m / sigma_m), m the distance to the nearer crossing (p = 1
//                         when neither lies within cap),
// capped at 1. On the bit's side, each crossing's term is the chance that the data's random
// jitter (each edge j moves by its own N(0, rj)) carries it past t_s: with j* the crossing's
// main edge (the largest |a_j s'(t_x - tau_j)| there), delta* the shift of j* alone that puts
// the waveform at t_s on the threshold (found on the step itself, so a lone edge's delta* is its
// margin exactly), and d_j = a_j s'(t_s - tau_j) the waveform's slope to each edge at that point,
//   Q(|delta*| / sigma),  sigma = rj * sqrt(1 + sum_(j != j*) (d_j / d_j*)^2)
// (the other edges taken to first order; rj for a lone edge). Past a crossing, and for a
// main edge whose shift never reaches t_s within cap, the crossing's own first-order sigma
//   sigma_x = rj * sqrt(sum_j (a_j s'(t_x - tau_j))^2) / |sum_j a_j s'(t_x - tau_j)|
// with the margin stands in. The ring's jitter is not in sigma: it is in the simulated instant
// t_s already. The channel must keep the bits from cap + grid + the step's settling before t_s;
// bit() pulls the bits it needs ahead of t_s (Channel::pull_to).
struct BitMargins {
  double left = 0, right = 0;        // s, t_s - t_L and t_R - t_s (cap when none)
  double sig_left = 0, sig_right = 0;
  bool on_side = true;               // v0(t_s) on the sent bit's side of the threshold
  double p = 0;
};
class MarginEstimate {
 public:
  MarginEstimate(double rj, double threshold, double cap, double grid);
  double bit(Channel& ch, double t_s, int sent, BitMargins* m = nullptr);
  // The noise-free waveform at t, and the crossing sigma at t (for the tests).
  double v0(const Channel& ch, double t);
  double sigma_at(const Channel& ch, double t);
  double cap() const { return cap_; }
  long crossings_found() const { return found_; }

 private:
  struct Crossing {
    double t, sigma;
    double tau, a;  // the crossing's main edge: the one of the largest slope there
  };
  // The side's probability: the main edge's shift that brings the crossing onto t_s.
  double side(const StepResponse& s, const Crossing& x, double t_s, double v_s, double& sig) const;
  void range(const Channel& ch, double lo, double hi);
  double eval(const StepResponse& s, double t) const;
  double sigma(const StepResponse& s, double t) const;
  double refine(const StepResponse& s, double a, double fa, double b, double fb) const;
  double rj_, thr_, cap_, grid_;
  // The window's edges (start without RJ, +1 or -1) and the level before them (in s_inf).
  // Kept incrementally from one decision to the next (the window only moves on); et_[h_..]
  // are the live ones, bits k0_ to ke_ - 1 in the window, lev_ the level of bit ke_ - 1.
  std::vector<double> et_, ea_;
  std::vector<long> ek_;
  std::size_t h_ = 0;
  long k0_ = 0, ke_ = 0;
  double base_ = 0, lev_ = 0, last_lo_ = 0;
  bool win_ = false;
  double t_g_ = 0, v_g_ = 0;
  bool started_ = false;
  std::deque<Crossing> xs_;
  long found_ = 0;
};

// The eye of the sampler input for bits b_k sent from t0 + k*UI (no jitter, resting at
// hold_level before t0), from the step response, sampled every grid_dt over [from, to] and
// measured by harx::meas::eye at threshold 0 (crossings folded on the UI against the grid of
// t0; the width is the largest gap between their phases, the phase its middle). No crossing
// at all gives width 0 (a shut eye), with closed = true.
struct EyeFigures {
  double width_ui = 0, phase_ui = 0, height_v = 0;
  long crossings = 0;
  bool closed = false;
};
EyeFigures pulse_eye(const StepResponse& s, int prbs, unsigned prbs_seed, double t0,
                     double hold_level, double from, double to, double grid_dt,
                     std::size_t ref_period = 0);

// The wander of clock crossings (both edges) against the grid of bit k at t0 + k*UI, as
// harx-meas wander: phases frac((tc - t0)/UI), their mean on the circle, deviations wrapped
// into (-0.5, 0.5], peak-to-peak. Throws std::runtime_error on fewer than 8 crossings or none
// of one direction. slipped = the deviations span more than 0.5 UI (harx-meas refuses such a
// clock; here the span is still given).
struct WanderFigures {
  double pp_ui = 0, phase_ui = 0, rise_fall_ui = 0;
  long crossings = 0;
  bool slipped = false;
};
WanderFigures clock_wander(const std::vector<double>& rise, const std::vector<double>& fall,
                           double ui, double t0);

// The contiguous span (Hz) of the union of the bands' ranges over the fine range 0.7..1.7 V
// (each band's curve sampled at its table points inside the range and at both ends) that
// holds `around`, by harx::meas::coverage; when no band's range holds it, the empty span
// {around, around}.
std::pair<double, double> ring_coverage(const Tuning& tu, double around);

}  // namespace model
}  // namespace harx
