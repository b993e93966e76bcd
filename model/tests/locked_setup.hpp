// The locked state that the tolerance tests start from, on the bench tables (tests/cases/model):
// the link without the logic at vdd 1.2 V, PRBS31 from register 2 at +ppm with SJ at sj_hz, 25 mVpp
// of 10 MHz ripple on vcc, the ring's jitter from the tables; band 4 at the fine voltage that runs
// the ring at the data's half rate (bisection on the tuning curve); the eye for the margins from
// the pulse's PRBS31 eye from bit 200 to eye_end_s. Each test sets its own RJ, seeds and counts.
#pragma once
#include "analysis.hpp"
#include "run.hpp"

namespace harx::model {

inline TrialSetup locked_setup(const Blocks& b, double ppm, double sj_hz, double eye_end_s) {
  TrialSetup ts;
  ts.link.with_ctrl = false;
  ts.link.vdd = 1.2;
  ts.link.data.prbs = 31;
  ts.link.data.prbs_seed = 2;
  ts.link.data.offset_ppm = ppm;
  ts.link.data.sj_hz = sj_hz;
  ts.link.ring.ripple_vpp = 0.025;
  ts.link.ring.ripple_hz = 10e6;
  ts.link.ring.dfdvcc = b.pushing.dfdvcc_hz_per_v;
  ts.link.ring.stage_jitter = b.jitter.stage_jitter;
  ts.link.ring.stages = b.jitter.stages;
  ts.band = 4;
  Ring rg(b.tuning, Ring::Config{});
  const double f = 5e9 * (1 + ppm * 1e-6);
  double lo = 0.7, hi = 1.7;
  for (int i = 0; i < 60; ++i) ((rg.tuned(4, 0.5 * (lo + hi)) < f) ? lo : hi) = 0.5 * (lo + hi);
  ts.v2 = ts.v1 = 0.5 * (lo + hi);
  const StepResponse sr(b.pulse);
  const EyeFigures e = pulse_eye(sr, 31, 2, 0.0, 0.0, 200e-10, eye_end_s, 1e-12);
  ts.t_eye = eye_centre_delay(b.pulse, e.phase_ui);
  ts.grid = margin_grid(e.width_ui);
  return ts;
}

}  // namespace harx::model
