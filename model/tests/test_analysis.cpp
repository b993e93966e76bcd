// Tests of the figures: Q and its inverse, the per-bit error probability, the eye from the
// pulse response against harx-meas eye on the same waveform, the wander's definition (wrap,
// unequal values in both orders, too few crossings), and the ring's coverage.
#include <vector>

#include "analysis.hpp"
#include "blocks.hpp"
#include "check.hpp"
#include "meas.hpp"
#include "run.hpp"

using namespace harx::model;

int main(int argc, char** argv) {
  if (argc < 2) return 2;
  const std::string cases = argv[1];
  // ---- Q ----
  CHECK_NEAR(q_func(0), 0.5, 1e-15);
  CHECK_NEAR(q_func(1), 0.158655254, 1e-9);
  CHECK_NEAR(q_inverse(1e-12), 7.034, 0.001);
  CHECK(throws<std::domain_error>([] { q_inverse(0.7); }));
  // ---- the per-bit estimate: margins to the noise-free crossings (MarginEstimate) ----
  {
    // A clean edge: a 30 ps ramp from 1 ns, 0.6 V, v_low -0.3 V: every edge at tau crosses
    // 0 V at tau + 1.015 ns alone (no ISI), so the crossings and their sigma are known.
    harx::model::PulseFigures p;
    p.ui = 100e-12;
    p.v_low = -0.3;
    auto st = [](double x) { return x < 1e-9 ? 0.0 : x > 1.03e-9 ? 0.6 : 0.6 * (x - 1e-9) / 30e-12; };
    for (int i = 0; i <= 2000; ++i) {
      const double t = i * 1e-12;
      p.t.push_back(t);
      p.v.push_back(st(t) - st(t - 100e-12));
    }
    const StepResponse sr(p);
    DataSource::Config dc;
    dc.prbs = 7;
    dc.prbs_seed = 3;
    dc.rj = 3e-12;  // the channel's own jitter: the noise-free waveform must not see it
    DataSource src(dc);
    Channel ch(sr, src);
    std::vector<int> b;
    std::uint32_t reg = 3;
    for (int k = 0; k < 400; ++k) b.push_back(prbs_step(7, reg));
    auto find = [&](const std::vector<int>& pat, int from) {
      for (int k = from; k + static_cast<int>(pat.size()) < 400; ++k) {
        bool ok = true;
        for (std::size_t j = 0; j < pat.size(); ++j) ok = ok && b[k + j] == pat[j];
        if (ok) return k + 1;  // the bit after the pattern's first
      }
      return -1;
    };
    const double rj = 10e-12, x0 = 1.015e-9;
    MarginEstimate est(rj, 0.0, 200e-12, 10e-12);
    const int k1 = find({0, 1, 0}, 40);        // a lone one
    const int k2 = find({0, 1, 1, 0, 0}, k1 + 4);  // two ones
    const int k3 = find({0, 1, 0}, k2 + 6);   // a lone one, sampled early
    CHECK(k1 > 0 && k2 > 0 && k3 > 0);
    BitMargins m;
    // 40 ps after the rising crossing, 60 ps before the falling one
    double pe = est.bit(ch, k1 * 100e-12 + x0 + 40e-12, 1, &m);
    CHECK(m.on_side);
    CHECK_NEAR(m.left, 40e-12, 1e-16);
    CHECK_NEAR(m.right, 60e-12, 1e-16);
    CHECK_NEAR(m.sig_left, rj, 1e-16);
    CHECK_NEAR(m.sig_right, rj, 1e-16);
    CHECK_NEAR(pe, q_func(4) + q_func(6), 1e-6 * q_func(4));
    // a bit of a run of two: out to the next crossing, 160 ps
    pe = est.bit(ch, k2 * 100e-12 + x0 + 40e-12, 1, &m);
    CHECK_NEAR(m.left, 40e-12, 1e-16);
    CHECK_NEAR(m.right, 160e-12, 1e-16);
    CHECK_NEAR(pe, q_func(4) + q_func(16), 1e-6 * q_func(4));
    // the instant 10 ps before the bit's own crossing: past it, p = 1 - Q(1)
    pe = est.bit(ch, k3 * 100e-12 + x0 - 10e-12, 1, &m);
    CHECK(!m.on_side);
    CHECK_NEAR(pe, 1 - q_func(1), 1e-6);
    CHECK(est.crossings_found() > 0);
    CHECK(throws<std::invalid_argument>([] { MarginEstimate(-1e-12, 0, 2e-10, 1e-11); }));
  }

  // ---- eye: pulse_eye is harx-meas eye of the superposed waveform ----
  {
    const Blocks b = read_blocks(cases);
    const StepResponse sr(b.pulse);
    const double t0 = 0.5e-9, from = 15.9e-9, to = 15.9e-9 + 504e-10;
    const EyeFigures e = pulse_eye(sr, 7, 2, t0, 0.5, from, to, 0.5e-12);
    // the waveform summed directly from the pulse (the lane's hold: half a bit before t0)
    const auto bits = harx::meas::prbs7(2, 800);
    std::vector<double> t, v;
    for (double x = from; x <= to + 1e-15; x += 0.5e-12) {
      // the hold (half the step) before the first edge, then each bit's edge
      double y = b.pulse.v_low + 0.5 * sr.s_inf();
      for (int k = 0; k < 800; ++k) {
        const double a = k == 0 ? bits[0] - 0.5 : bits[k] - bits[k - 1];
        if (a != 0) y += a * sr.at(x - (t0 + k * 100e-12));
      }
      t.push_back(x);
      v.push_back(y);
    }
    const auto r = harx::meas::eye(t, v, 100e-12, t0, from, t.back(), 0.0);
    CHECK_NEAR(e.width_ui, r.width_ui, 1e-6);
    CHECK_NEAR(e.phase_ui, r.phase_ui, 1e-6);
    CHECK_NEAR(e.height_v, r.height_v, 1e-7);  // the channel skips what is below 1e-7 of s_inf
    CHECK(e.width_ui > 0.5 && e.width_ui < 1.0);
    // classified by the sent bits (the lane's way): the same open eye, no decision error
    const EyeFigures er = pulse_eye(sr, 7, 2, t0, 0.5, from, to, 0.5e-12, 127);
    const std::vector<int> ref(bits.begin(), bits.begin() + 127);
    const auto rr = harx::meas::eye(t, v, 100e-12, t0, from, t.back(), 0.0, &ref, 127);
    CHECK_NEAR(er.height_v, rr.height_v, 1e-7);
    CHECK(rr.ref_errors == 0);
  }
  // ---- eye: an ISI-free step (a ramp of 0.3 UI, crossing at its middle) gives a width of 1 UI
  // and its middle half a UI from the crossings
  {
    PulseFigures p;
    p.ui = 100e-12;
    p.v_low = -0.3;
    // s: 0 until 1 ns, a ramp to 0.6 V over 30 ps; p = s(t) - s(t - UI)
    for (int i = 0; i <= 3000; ++i) {
      const double t = i * 1e-12;
      auto s = [](double x) { return x < 1e-9 ? 0.0 : x > 1.03e-9 ? 0.6 : 0.6 * (x - 1e-9) / 30e-12; };
      p.t.push_back(t);
      p.v.push_back(s(t) - s(t - 100e-12));
    }
    const StepResponse sr(p);
    const EyeFigures e = pulse_eye(sr, 31, 1, 0.0, 0.0, 3e-9, 23e-9, 1e-12);
    CHECK_NEAR(e.width_ui, 1.0, 1e-6);
    // crossings at 1.015 ns after each edge: phase 0.15; the eye's middle at 0.65
    CHECK_NEAR(e.phase_ui, 0.65, 1e-3);
    CHECK_NEAR(e.height_v, 0.6, 1e-6);
  }
  // ---- wander ----
  {
    std::vector<double> r, f;
    for (int k = 0; k < 10; ++k) {
      r.push_back(1e-9 + 2 * k * 100e-12 + (k == 3 ? 5e-12 : 0));
      f.push_back(1.1e-9 + 2 * k * 100e-12 + (k == 6 ? -3e-12 : 0));
    }
    WanderFigures w = clock_wander(r, f, 100e-12, 0.0);
    CHECK_NEAR(w.pp_ui, 0.08, 1e-9);  // +5 ps and -3 ps: 0.08 UI
    // the same spread with the larger deviation on the other edge (order does not matter)
    std::swap(r, f);
    w = clock_wander(r, f, 100e-12, 0.0);
    CHECK_NEAR(w.pp_ui, 0.08, 1e-9);
    // across the wrap: phases 0.98 and 0.02 are 0.04 apart, not 0.96
    std::vector<double> r2, f2;
    for (int k = 0; k < 6; ++k) {
      r2.push_back(2 * k * 100e-12 + 98e-12);
      f2.push_back((2 * k + 1) * 100e-12 + 102e-12);
    }
    w = clock_wander(r2, f2, 100e-12, 0.0);
    CHECK_NEAR(w.pp_ui, 0.04, 1e-9);
    CHECK(!w.slipped);
    CHECK(throws<std::runtime_error>([] { clock_wander({1e-9, 2e-9}, {1.5e-9}, 100e-12, 0); }, "needs"));
    std::vector<double> r3 = r2;
    r3.insert(r3.end(), f2.begin(), f2.end());
    CHECK(throws<std::runtime_error>([&] { clock_wander(r3, {}, 100e-12, 0); }, "one direction"));
  }
  // ---- coverage ----
  {
    const Blocks b = read_blocks(cases);
    const auto c = ring_coverage(b.tuning, 5e9);
    CHECK_NEAR(c.first, 3.075177e9, 1e4);
    CHECK_NEAR(c.second, 7.648e9, 1e7);
    // a gap above band 3: the span around 5 GHz stops at band 3's top
    Tuning t = b.tuning;
    for (int k = 4; k < kBands; ++k)
      for (auto& f : t.bands[k].f_hz) f *= 1.3;
    const auto g = ring_coverage(t, 5e9);
    CHECK_NEAR(g.second, b.tuning.bands[3].f_hz.back(), 1e3);
    // no band holds 9 GHz: an empty span there (low = high = 9 GHz), which fails both rows
    const auto e = ring_coverage(b.tuning, 9e9);
    CHECK_NEAR(e.first, 9e9, 1.0);
    CHECK_NEAR(e.second, 9e9, 1.0);
    // a hole at 5 GHz between bands 1 and 6 (bands 2 to 5 moved away): empty at 5 GHz
    Tuning h = b.tuning;
    for (int k = 2; k < 6; ++k)
      for (auto& f : h.bands[k].f_hz) f *= (k < 4 ? 0.5 : 2.0);
    for (int k = 0; k < 2; ++k)
      for (auto& f : h.bands[k].f_hz) f *= 0.8;
    for (int k = 6; k < kBands; ++k)
      for (auto& f : h.bands[k].f_hz) f *= 1.2;
    const auto z = ring_coverage(h, 5e9);
    CHECK_NEAR(z.first, 5e9, 1.0);
    CHECK_NEAR(z.second, 5e9, 1.0);
  }
  // ---- the training figures: worst in both orders, |error| of either sign, the bounds ----
  {
    auto rec = [](int sign, int sb, bool locked, double us, std::vector<double> fs) {
      TrainRecord r;
      r.sign = sign;
      r.start_band = sb;
      r.locked = locked;
      r.lock_us = us;
      r.locked_band = locked ? 4 : -1;
      for (double f : fs) {
        Link::Handover h;
        h.f = f;
        h.band = 4;
        h.vctl = 1.05;
        r.handovers.push_back(h);
      }
      return r;
    };
    // 20 us / +300 ppm and 31 us / -800 ppm: the worst are 31 us and 800 ppm in either order
    const TrainRecord a = rec(0, 3, true, 20, {5e9 * (1 + 300e-6)});
    const TrainRecord b = rec(1, 0, true, 31, {5e9 * (1 - 800e-6), 5e9 * (1 + 100e-6)});
    for (const auto& runs : {std::vector<TrainRecord>{a, b}, std::vector<TrainRecord>{b, a}}) {
      const TrainingFigures f = training_figures(runs, 80);
      CHECK_NEAR(f.lock_us, 31, 1e-12);
      CHECK_NEAR(f.trim_error_ppm, 800, 1e-6);
      CHECK(f.handover_band == 4 && f.locked_band == 4);
      CHECK_NEAR(f.handover_vctl, 1.05, 1e-12);
      CHECK(f.all_locked && f.all_handed);
    }
    // a run that never locks prints the bound; one that never hands over 1e6 ppm
    const TrainRecord c = rec(0, 5, false, 0, {});
    for (const auto& runs : {std::vector<TrainRecord>{a, c}, std::vector<TrainRecord>{c, a}}) {
      const TrainingFigures f = training_figures(runs, 80);
      CHECK_NEAR(f.lock_us, 80, 1e-12);
      CHECK_NEAR(f.trim_error_ppm, 1e6, 1e-6);
      CHECK(!f.all_locked && !f.all_handed);
    }
    // no run at start band 3: no hand-over codes
    CHECK(training_figures({b}, 80).handover_band == -1);
    CHECK(throws<std::invalid_argument>([] { training_figures({}, 80); }));
  }
  return finish("model.analysis");
}
