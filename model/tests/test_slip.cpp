// The errors one slip costs (kSlipErrors, run.hpp), counted by the Verilated harx_ctrl's own
// PRBS31 checker (rtl/harx_prbs_chk.sv) in the link model: on the bench tables (tests/cases/model)
// the slice trains from reset at start band 3 (PRBS31, +100 ppm, 0.7 ps of random jitter, 25 mVpp
// of ripple), the checker comes into sync, then the far end's pattern slips by one bit
// (DataSource::slip_at: a bit dropped or a bit repeated, as a slip of the recovered clock gives
// the checker) 128 times, 4,001 bits apart (4,001 = 62 x 64 + 33, so each 64 slips fall on every
// place of the checker's 64-bit word), the first 64 dropping a bit, the next 64 repeating one.
// ERRORS is read before and after each slip; each slip must count at least one error and leave
// the checker in sync again,
// and the mean over the 128 must lie within 10 % of kSlipErrors (a cycle-level reading of the
// checker's rule, "harx_ctrl: the logic of the slice", section "The checker", gives about 141:
// the errors of the words from the slip to the drop of the sync, where a word holds more than 32
// errors or a block of 8 words more than 128, and the two words after it; the resync takes two
// words uncounted).
// Usage: test_model_slip CASES_DIR
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <vector>

#include "check.hpp"
#include "link.hpp"
#include "run.hpp"

using namespace harx::model;

int main(int argc, char** argv) {
  if (argc < 2) return 2;
  const Blocks b = read_blocks(argv[1]);
  LinkConfig c;
  c.vdd = 1.2;
  c.data.prbs = 31;
  c.data.prbs_seed = 2;
  c.data.offset_ppm = 100;
  c.data.rj = 0.7e-12;
  c.data.seed = 5101;
  c.ring.ripple_vpp = 0.025;
  c.ring.ripple_hz = 10e6;
  c.ring.dfdvcc = b.pushing.dfdvcc_hz_per_v;
  c.ring.stage_jitter = b.jitter.stage_jitter;
  c.ring.stages = b.jitter.stages;
  c.ring.seed = 5102;
  Link L(b, c);
  const TrainResult r = train(L, reg::ctrl_word(3, 1), 12500, nullptr);
  CHECK(r.locked);
  if (!r.locked) return finish("model.slip");
  // The checker in sync, and no error over 2 us.
  const double t_sync = L.now() + 10e-6;
  while (L.now() < t_sync && !reg::status_sync(L.read(reg::kStatus))) L.run_to(L.now() + kRefPeriod);
  CHECK(reg::status_sync(L.read(reg::kStatus)) == 1);
  L.run_to(L.now() + 1e-6);
  const std::uint32_t e_start = L.read(reg::kErrors);
  L.run_to(L.now() + 2e-6);
  CHECK(L.read(reg::kErrors) == e_start);

  const int n = 128;
  const long gap = 4001;
  DataSource& src = L.source();
  std::vector<long> counts;
  bool all_resync = true;
  const long k_first = src.bits_sent() + 500;
  std::uint32_t e_before = L.read(reg::kErrors);
  for (int i = 0; i <= n; ++i) {
    // Run until bit k_i is close (the previous slip counted and resynchronised by then), read
    // what the previous slip cost, then ask for slip i: the first 64 drop a bit, the next 64
    // repeat one, each set over all 64 places of the word.
    const long k = k_first + gap * i;
    while (src.bits_sent() < k - 400) L.run_to(L.now() + 100 * kUi);
    if (i > 0) {
      const std::uint32_t e = L.read(reg::kErrors);
      counts.push_back(static_cast<long>(e - e_before));
      e_before = e;
      all_resync = all_resync && reg::status_sync(L.read(reg::kStatus)) == 1;
    }
    if (i < n) src.slip_at(k, i < n / 2);
  }
  CHECK(src.slips_made() == n);
  CHECK(all_resync);
  double sum[2] = {0, 0};
  long lo = 1L << 30, hi = 0;
  for (int i = 0; i < n; ++i) {
    sum[i < n / 2 ? 0 : 1] += static_cast<double>(counts[static_cast<std::size_t>(i)]);
    lo = std::min(lo, counts[static_cast<std::size_t>(i)]);
    hi = std::max(hi, counts[static_cast<std::size_t>(i)]);
  }
  const double mean = (sum[0] + sum[1]) / n;
  std::printf("errors a slip, by harx_prbs_chk over %d slips: mean %.1f (dropped %.1f, repeated %.1f), "
              "%ld to %ld; kSlipErrors %.0f\n",
              n, mean, 2 * sum[0] / n, 2 * sum[1] / n, lo, hi, kSlipErrors);
  CHECK(lo >= 1);
  CHECK(std::fabs(mean / kSlipErrors - 1) <= 0.10);
  // A slip asked for in the past, or before one already asked for, is refused.
  CHECK(throws<std::invalid_argument>([&] { src.slip_at(0, true); }));
  const long k = src.bits_sent() + 100;
  src.slip_at(k, true);
  CHECK(throws<std::invalid_argument>([&] { src.slip_at(k, false); }));
  return finish("model.slip");
}
