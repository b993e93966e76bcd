// harx-model: the figures made from the model's waveforms and records: the eye at the sampler
// input (harx-meas eye's definition), the recovered clock's wander (harx-meas wander's
// definition), the estimate of the bit error rate from the sampling phase, and the ring's
// coverage (harx-meas coverage over the fine range).
#pragma once
#include <utility>
#include <vector>

#include "blocks.hpp"
#include "stages.hpp"

namespace harx {
namespace model {

// Q(x) = P(N(0,1) > x) = erfc(x / sqrt 2) / 2, and its inverse for p in (0, 0.5].
double q_func(double x);
double q_inverse(double p);

// The per-bit error probability of a decision at x (s) from the eye's centre, with the eye's
// edges at -h and +h and a random jitter sigma (s) on the sampling instant against the data:
//   BER = Q((h - x)/sigma) + Q((h + x)/sigma)   (sigma = 0: 0 inside the eye, 1 outside).
double bit_error_probability(double x, double h, double sigma);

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
