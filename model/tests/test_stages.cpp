// Tests of the stages on their own, each with a known answer: the PRBS against harx-meas's,
// the source's offset, SJ and RJ, the channel's superposition against a direct pulse sum, the
// loop filter against a fine numerical integration, the band curve, the PD's signs, the
// divider and the deserialiser.
#include <vector>

#include "check.hpp"
#include "meas.hpp"
#include "stages.hpp"

using namespace harx::model;

// The loop filter's equations integrated by RK4 in tiny steps (the reference).
static void rk4(const LoopFilterFigures& f, double i, int preset, double vdd, double rp, double h,
                double& v2, double& v1) {
  const int n = 200000;
  const double dt = h / n;
  auto d = [&](double a, double b, double& da, double& db) {
    const double ir = (a - b) / f.r1;
    da = (i + (preset ? (vdd - a) / rp : 0.0) - ir) / f.c2;
    db = ir / f.c1;
  };
  for (int k = 0; k < n; ++k) {
    double a1, b1, a2, b2, a3, b3, a4, b4;
    d(v2, v1, a1, b1);
    d(v2 + 0.5 * dt * a1, v1 + 0.5 * dt * b1, a2, b2);
    d(v2 + 0.5 * dt * a2, v1 + 0.5 * dt * b2, a3, b3);
    d(v2 + dt * a3, v1 + dt * b3, a4, b4);
    v2 += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
    v1 += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
  }
}

// A pulse of a linear channel, p(t) = g(t) - g(t - UI), from an edge response g with corners
// on a 10 ps grid: 0 until 200 ps, up to 0.45 V at 230 ps, an overshoot settling to 0.40 V at
// 400 ps, a slow tail to 0.41 V at 600 ps (ISI on both sides of the main cursor).
static double g_edge(double t) {
  const double pts[][2] = {{200e-12, 0}, {230e-12, 0.45}, {300e-12, 0.42}, {400e-12, 0.40},
                           {600e-12, 0.41}};
  if (t <= pts[0][0]) return 0;
  for (int k = 0; k + 1 < 5; ++k)
    if (t <= pts[k + 1][0])
      return pts[k][1] + (t - pts[k][0]) / (pts[k + 1][0] - pts[k][0]) * (pts[k + 1][1] - pts[k][1]);
  return 0.41;
}
static PulseFigures test_pulse() {
  PulseFigures p;
  for (int i = 0; i <= 900; ++i) {
    const double t = i * 1e-12;
    p.t.push_back(t);
    p.v.push_back(g_edge(t) - g_edge(t - 100e-12));
  }
  p.v_low = -0.2;
  p.ui = 100e-12;
  return p;
}

int main() {
  // ---- PRBS7 equals harx-meas's (same register, same order), PRBS31 obeys its recurrence ----
  {
    const auto ref = harx::meas::prbs7(2, 300);
    std::uint32_t r = 2;
    bool same = true;
    for (int k = 0; k < 300; ++k) same = same && prbs_step(7, r) == ref[k];
    CHECK(same);
    std::uint32_t r31 = 1;
    std::vector<int> b;
    for (int k = 0; k < 2000; ++k) b.push_back(prbs_step(31, r31));
    bool rec = true;
    for (int n = 31; n < 2000; ++n) rec = rec && b[n] == (b[n - 31] ^ b[n - 28]);
    CHECK(rec);
    int ones = 0;
    for (int k = 0; k < 127; ++k) ones += ref[k];
    CHECK(ones == 64);  // a PRBS7 period holds 64 ones
  }
  // ---- DataSource: offset of either sign, SJ amplitude, RJ sigma ----
  {
    DataSource::Config c;
    c.offset_ppm = 100;
    DataSource s(c);
    CHECK_NEAR(s.det_start(100000), 100000 * 100e-12 / 1.0001, 1e-18);
    CHECK(s.det_start(100000) < 100000 * 100e-12);  // a faster far end: earlier bits
    c.offset_ppm = -100;
    DataSource s2(c);
    CHECK(s2.det_start(100000) > 100000 * 100e-12);
    c.offset_ppm = 0;
    c.sj_uipp = 0.5;
    c.sj_hz = 4e6;
    DataSource s3(c);
    double lo = 1, hi = -1;
    for (long k = 0; k < 2500; ++k) {  // one SJ period
      const double d = s3.det_start(k) - k * 100e-12;
      lo = std::min(lo, d);
      hi = std::max(hi, d);
    }
    CHECK_NEAR(hi, 25e-12, 0.02e-12);  // 0.5 UIpp: +-0.25 UI
    CHECK_NEAR(lo, -25e-12, 0.02e-12);
    CHECK(s3.det_start(625) > 624.9 * 100e-12 + 24e-12);  // the quarter period: +A/2 (sine, not minus)
    c.sj_uipp = 0;
    c.rj = 0.7e-12;
    DataSource s4(c);
    double sum = 0, sum2 = 0;
    const int n = 200000;
    for (int k = 0; k < n; ++k) {
      const auto bt = s4.next();
      const double d = bt.t - bt.t_det;
      sum += d;
      sum2 += d * d;
    }
    const double sd = std::sqrt(sum2 / n - (sum / n) * (sum / n));
    CHECK_NEAR(sd, 0.7e-12, 0.01e-12);
    DataSource::Config cc;
    cc.prbs = kClockPattern;
    DataSource s5(cc);
    CHECK(s5.next().value == 1 && s5.next().value == 0 && s5.next().value == 1);
  }
  // ---- a known pulse convolves exactly: the channel against sum over ones of p(t - tau_k) ----
  {
    const PulseFigures pf = test_pulse();
    const StepResponse sr(pf);
    // s is the edge response itself; s_inf its final 0.41 V; the pulse is consistent (no ripple)
    CHECK_NEAR(sr.s_inf(), 0.41, 1e-9);
    CHECK_NEAR(sr.at(265e-12), g_edge(265e-12), 1e-12);
    CHECK(sr.ripple_share() < 1e-9);
    // a pulse that is no linear channel's (a lone triangle) shows its ripple
    PulseFigures tri;
    tri.ui = 100e-12;
    for (int i = 0; i <= 400; ++i) {
      tri.t.push_back(i * 1e-12);
      tri.v.push_back(i > 100 && i < 200 ? 0.4 * (1 - std::fabs(i - 150) / 50.0) : 0.0);
    }
    CHECK(StepResponse(tri).ripple_share() > 0.5);
    DataSource::Config c;
    c.prbs = 7;
    c.prbs_seed = 5;
    c.t0 = 1e-9;
    DataSource src(c);
    Channel ch(sr, src);
    const auto bits = harx::meas::prbs7(5, 400);
    double worst = 0;
    for (int i = 0; i < 20000; ++i) {
      const double t = 1e-9 + i * 1.7e-12;
      double ref = pf.v_low;
      for (int k = 0; k < 400; ++k)
        if (bits[k]) ref += sr.pulse(t - (1e-9 + k * 100e-12));
      worst = std::max(worst, std::fabs(ch.v(t) - ref));
    }
    CHECK(worst < 1e-6);
    // An isolated one reproduces the pulse itself (and its sign).
    DataSource::Config c1;
    c1.prbs = kClockPattern;  // 1 0 1 0 ...: the first bit alone, then 0 for long enough?
    DataSource s1(c1);
    Channel c1h(sr, s1);
    CHECK_NEAR(c1h.v(220e-12), pf.v_low + sr.pulse(220e-12), 1e-9);
    CHECK(c1h.v(260e-12) > 0);  // the first (1) bit arrives positive
    CHECK(c1h.v(360e-12) < 0);  // the second (0) bit negative
  }
  // ---- loop filter: exact against RK4, both modes ----
  {
    LoopFilterFigures f{200, 25e-12, 0.3e-12};
    LoopFilter lf(f, 1.2, 400);
    lf.set_state(1.0, 0.95);
    lf.set_input(200e-6);
    double a = 1.0, b = 0.95;
    rk4(f, 200e-6, 0, 1.2, 400, 1e-9, a, b);
    lf.advance(1e-9);
    CHECK_NEAR(lf.vctl(), a, 1e-9);
    CHECK_NEAR(lf.vc1(), b, 1e-9);
    // the charge: (C1 + C2) moves by i h exactly
    CHECK_NEAR((f.c2 * lf.vctl() + f.c1 * lf.vc1()) - (f.c2 * 1.0 + f.c1 * 0.95), 200e-6 * 1e-9, 1e-22);
    // the proportional step: v2 - v1 -> i R1 C1 / Ct
    lf.advance(1e-6);
    CHECK_NEAR(lf.vctl() - lf.vc1(), 200e-6 * 200 * 25.0 / 25.3, 1e-9);
    // preset on, from 1.7 V: toward vdd with the switch
    lf.set_state(1.7, 1.7);
    lf.set_input(0);
    lf.set_preset(1);
    a = b = 1.7;
    rk4(f, 0, 1, 1.2, 400, 20e-9, a, b);
    lf.advance(20e-9);
    CHECK_NEAR(lf.vctl(), a, 1e-9);
    CHECK_NEAR(lf.vc1(), b, 1e-9);
    lf.advance(1e-6);
    CHECK_NEAR(lf.vctl(), 1.2, 1e-9);
    // preset with a current: settles at vdd + i R_p
    lf.set_input(10e-6);
    lf.advance(2e-6);
    CHECK_NEAR(lf.vctl(), 1.2 + 10e-6 * 400, 1e-9);
  }
  // ---- band curve: through its points, monotone, slope of the right sign ----
  {
    TuningCurve tc;
    tc.vfine = {0.7, 0.95, 1.2, 1.45, 1.7};
    tc.f_hz = {4.0e9, 4.4e9, 4.7e9, 4.9e9, 5.0e9};
    const BandCurve bc(tc);
    for (std::size_t k = 0; k < 5; ++k) CHECK_NEAR(bc.f(tc.vfine[k]), tc.f_hz[k], 1e-3);
    bool mono = true;
    double prev = bc.f(0.7);
    for (int k = 1; k <= 1000; ++k) {
      const double v = bc.f(0.7 + k * 0.001);
      mono = mono && v >= prev;
      prev = v;
    }
    CHECK(mono);
    CHECK(bc.slope(1.0) > 0.8e9 && bc.slope(1.0) < 2.0e9);
    CHECK_NEAR(bc.f(0.5), 4.0e9, 1e-3);  // held outside the table
    CHECK_NEAR(bc.f(1.9), 5.0e9, 1e-3);
  }
  // ---- PD: late clock -> up, early clock -> dn, no transition -> neither ----
  {
    AlexanderPD pd;
    pd.i_rise(0);
    pd.q_rise(1);  // the edge sample already shows the later bit: late
    auto o = pd.i_fall(1);
    CHECK(o.up == 1 && o.dn == 0);
    pd.i_rise(1);
    pd.q_rise(1);  // the edge sample still shows the earlier bit: early
    o = pd.i_fall(0);
    CHECK(o.up == 0 && o.dn == 1);
    pd.i_rise(1);
    pd.q_rise(1);
    o = pd.i_fall(1);
    CHECK(o.up == 0 && o.dn == 0);
  }
  // ---- charge pump: each input's own delay, signs, the currents against vctl ----
  {
    ChargePumpFigures cpf;
    cpf.icp_up = 200e-6;
    cpf.icp_dn = 190e-6;
    cpf.trim_dv_up = 3.2e-3;
    cpf.trim_dv_dn = 3.0e-3;
    cpf.latency = 0.4e-9;
    cpf.latency_dn = 0.25e-9;
    LoopFilterFigures f{200, 25e-12, 0.6e-12};
    ChargePump cp(cpf, CpVctlFigures{}, f, 30e-12);
    cp.set_pd_en(1);
    cp.pd_output(1e-9, 1, 0);
    CHECK_NEAR(cp.next_change(), 1.43e-9, 1e-18);
    CHECK(cp.current(1.2) == 0);
    cp.apply_next();
    CHECK_NEAR(cp.current(1.2), 200e-6, 1e-12);
    cp.pd_output(1.2e-9, 0, 1);  // dn reaches the pump at 1.48 ns, up's end at 1.63 ns
    CHECK_NEAR(cp.next_change(), 1.48e-9, 1e-18);
    cp.apply_next();
    CHECK_NEAR(cp.current(1.2), 10e-6, 1e-12);
    CHECK_NEAR(cp.next_change(), 1.63e-9, 1e-18);
    cp.apply_next();
    CHECK_NEAR(cp.current(1.2), -190e-6, 1e-12);
    cp.set_pd_en(0);
    cp.set_trim(1, 0);
    CHECK_NEAR(cp.current(1.2) * 6.4e-9 / (25.6e-12), 3.2e-3, 1e-9);  // one pulse: the measured step
    cp.set_trim(0, 1);
    CHECK_NEAR(cp.current(1.2) * 6.4e-9 / (25.6e-12), -3.0e-3, 1e-9);
    // the table: up 100/200/300 uA and dn 150/190/230 uA at 0.8/1.2/1.6 V
    CpVctlFigures cv{{0.8, 1.2, 1.6}, {100e-6, 200e-6, 300e-6}, {150e-6, 190e-6, 230e-6}};
    ChargePump ct(cpf, cv, f, 30e-12);
    ct.set_pd_en(1);
    ct.pd_output(0, 1, 0);
    ct.apply_next();
    CHECK_NEAR(ct.current(1.0), 150e-6, 1e-12);
    CHECK_NEAR(ct.current(1.5), 275e-6, 1e-12);
    CHECK_NEAR(ct.current(0.5), 100e-6, 1e-12);
    CHECK_NEAR(ct.current(2.0), 300e-6, 1e-12);
    ct.pd_output(1e-9, 0, 1);
    while (ct.next_change() < 1e-8) ct.apply_next();
    CHECK_NEAR(ct.current(1.4), -210e-6, 1e-12);
    ct.set_icp(120e-6, 110e-6);  // a loop study: constant at every vctl
    CHECK_NEAR(ct.current(0.9), -110e-6, 1e-12);
  }
  // ---- ring: the four edges placed by iq.txt's error and duties ----
  {
    Tuning tu;
    for (auto& bd : tu.bands)
      for (int j = 0; j <= 5; ++j) {
        bd.vfine.push_back(0.7 + 0.2 * j);
        bd.f_hz.push_back(5e9);
      }
    Ring::Config rc;
    rc.iq_error_deg = 9;  // Q 2.5 % of the period late
    rc.duty_i = 0.45;
    rc.duty_q = 0.55;
    Ring rg(tu, rc);
    rg.enable(true);
    double t = 0;
    std::vector<double> ts;
    std::vector<int> qs;
    for (int k = 0; k < 8; ++k) {
      const double h = rg.to_next() / 5e9;
      rg.advance(h, 5e9);
      t += h;
      qs.push_back(rg.quarter_reached(5e9));
      ts.push_back(t);
    }
    // Q rises 55 ps after I, I falls at 90 ps, Q falls at 165 ps, I rises again at 200 ps
    const double want[8] = {55e-12, 90e-12, 165e-12, 200e-12, 255e-12, 290e-12, 365e-12, 400e-12};
    for (int k = 0; k < 8; ++k) {
      CHECK_NEAR(ts[k], want[k], 1e-18);
      CHECK(qs[k] == (k + 1) % 4);
    }
    Ring::Config bad = rc;
    bad.iq_error_deg = 80;  // Q rising after I falling
    CHECK(throws<BlockError>([&] { Ring r2(tu, bad); }));
  }
  // ---- divider: ring / 16 and / 32, held by its reset ----
  {
    Divider32 d;
    d.set_reset(false);
    int cw_r = 0, fd_r = 0, pcw = 0, pfd = 0;
    for (int k = 0; k < 3200; ++k) {
      d.i_rise();
      if (d.clk_word() && !pcw) ++cw_r;
      if (d.fdiv() && !pfd) ++fd_r;
      pcw = d.clk_word();
      pfd = d.fdiv();
    }
    CHECK(cw_r == 200);
    CHECK(fd_r == 100);
    d.set_reset(true);
    for (int k = 0; k < 100; ++k) d.i_rise();
    CHECK(d.clk_word() == 0 && d.fdiv() == 0);
  }
  // ---- deserialiser: word[0] the earliest, 32 a word, flips counted ----
  {
    Deserialiser ds;
    for (int k = 0; k < 32; ++k) ds.bit(k == 0 || k == 31 ? 1 : 0);
    std::uint32_t w = 0;
    CHECK(ds.word_ready(w));
    CHECK(w == 0x80000001u);
    CHECK(!ds.word_ready(w));
    ds.flip_bit(32 + 3);
    for (int k = 0; k < 32; ++k) ds.bit(0);
    CHECK(ds.word_ready(w) && w == 0x8u);
    CHECK(ds.flipped() == 1);
  }
  return finish("model.stages");
}
