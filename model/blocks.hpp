// harx-model: the block-run files that the link model reads (docs/model-inputs.md), read
// strictly. A missing file, key or column, a word that is not a finite number, a short row, a
// value outside its physical range (a negative capacitance, a current or step that is not a
// positive magnitude): the
// reader throws BlockError with the file's path in its message, and the model stops.
//
// Two forms:
//   key file  lines `name = number` (SI units), `#` starts a comment, blank lines allowed; a
//             key given twice or a line of any other form is an error;
//   table     ngspice wrdata with wr_singlescale and wr_vecnames (src/common/table.hpp): a first
//             line of column names, then numbers; columns are found by name.
#pragma once
#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace harx {
namespace model {

struct BlockError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class KeyFile {
 public:
  static KeyFile read(const std::string& path);
  // The value of a key; throws BlockError naming the file and the key when it is absent.
  double get(const std::string& key) const;
  // get(), checked to be an integer (within 1e-9) in [lo, hi].
  int get_int(const std::string& key, int lo, int hi) const;
  const std::string& path() const { return path_; }

 private:
  std::string path_;
  std::map<std::string, double> vals_;
};

// One band's tuning curve: fine voltage (V, strictly increasing) and frequency (Hz, >= 0).
struct TuningCurve {
  std::vector<double> vfine, f_hz;
};
constexpr int kBands = 8;
constexpr double kFineLo = 0.7, kFineHi = 1.7;  // the fine control's range (V)
constexpr int kMinFinePoints = 5;

struct Tuning {
  std::array<TuningCurve, kBands> bands;
};
struct Pushing {
  int band = 0;
  double vfine = 0, dfdvcc_hz_per_v = 0, dfdvdd_hz_per_v = 0;
};
// ripple.txt: the ring at the pick (band, vfine), free with the corner's ripple on vcc behind the
// package: its frequency's tone at the ripple's frequency per volt of the die's vcc there
// (hz_per_v, > 0) and that tone's phase less the die's vcc's (phase_deg, degrees, + leads); the
// die's vcc against the source behind the package at that frequency (die_per_source, > 0;
// die_phase_deg, + leads).
struct RippleFigures {
  int band = 0;
  double vfine = 0, hz_per_v = 0, phase_deg = 0, die_per_source = 1, die_phase_deg = 0;
  double source_hz_per_v() const { return hz_per_v * die_per_source; }   // per volt behind the package
  double source_phase_deg() const { return phase_deg + die_phase_deg; }  // against that source
};
// Currents and steps are magnitudes (> 0): up and tup raise vctl, dn and tdn lower it.
struct ChargePumpFigures {
  double icp_up = 0, icp_dn = 0, itrim_up = 0, itrim_dn = 0;
  double trim_dv_up = 0, trim_dv_dn = 0;  // V, one 6.4 ns pulse into the loop filter
  double latency = 0;                     // s, up input's crossing to the current's half point
  double latency_dn = 0;                  // s, the same from the dn input
  double preset_ohm = 400;                // ohm, the preset's path from vctl to its target
  double preset_v = 1.2;                  // V, the preset's target (the ring's reference vref)
};
// cp_vctl.txt: the PD path's currents (magnitudes, A) against vctl (V, strictly increasing).
struct CpVctlFigures {
  std::vector<double> vctl, icp_up, icp_dn;
};
// cp_vctl.txt's currents at v: linear interpolation, held at the end values outside the table.
double cp_vctl_at(const std::vector<double>& vctl, const std::vector<double>& i, double v);
// pd.txt: the clock's crossing at the PD's latches to the up/dn crossing at the pump's input.
struct PdFigures {
  double delay = 0;  // s
};
// iq.txt: Q's rising crossing after I's, less a quarter of the ring's period (degrees of that
// period, + Q late), and the share of the period that each differential output is above 0.
struct IqFigures {
  double error_deg = 0, duty_i = 0.5, duty_q = 0.5;
};
struct LoopFilterFigures {
  double r1 = 0, c1 = 0, c2 = 0;  // ohm, F, F
};
struct PulseFigures {
  std::vector<double> t, v;  // s (from the bit's start at the driver), V (less v_low)
  double v_low = 0;          // V, the all-low level
  double ui = 0;             // s
};
struct CtleFigures {
  double boost_db = 0, peak_hz = 0;
};
struct JitterFigures {
  double stage_delay = 0, stage_jitter = 0, slope = 0, noise_v = 0;
  int stages = 0;
};

struct Blocks {
  Tuning tuning;
  bool has_pushing = false;  // pushing.txt was read (read_blocks' pushing)
  Pushing pushing;
  ChargePumpFigures cp;
  LoopFilterFigures lf;
  PulseFigures pulse;
  CtleFigures ctle;
  JitterFigures jitter;
  CpVctlFigures cp_vctl;
  PdFigures pd;
  IqFigures iq;
};

// The length of the trim pulse that cp.txt's trim steps are measured with (one clk_ref cycle).
constexpr double kTrimPulse = 6.4e-9;

Tuning read_tuning(const std::string& path);
Pushing read_pushing(const std::string& path);
// cp.txt: the four currents and the two steps > 0, latency_s and latency_dn_s in 0 to 10 ns,
// preset_ohm > 0.
ChargePumpFigures read_cp(const std::string& path);
// cp_vctl.txt (table `vctl icp_up icp_dn`): at least 3 rows, vctl strictly increasing,
// currents > 0.
CpVctlFigures read_cp_vctl(const std::string& path);
// pd.txt: pd_delay_s in 0 to 200 ps.
PdFigures read_pd(const std::string& path);
// iq.txt: iq_error_deg, duty_i, duty_q (each duty in 0.3 to 0.7); the four edges must fall in
// the order I rise, Q rise, I fall, Q fall within one period (0 < 1/4 + e/360 < duty_i <
// 1/4 + e/360 + duty_q < 1).
IqFigures read_iq(const std::string& path);
LoopFilterFigures read_lf(const std::string& path);
// pulse.txt (table `time v`, from time 0, at least two UI long, within 1 % of its peak over
// its last UI) and pulse_info.txt (keys v_low, ui_s = 1e-10).
PulseFigures read_pulse(const std::string& table_path, const std::string& info_path);
CtleFigures read_ctle(const std::string& path);
JitterFigures read_jitter(const std::string& path);
// ripple.txt (keys band, vfine, ripple_hz_per_v, ripple_phase_deg, die_per_source,
// die_phase_deg); not part of read_blocks: the link model reads it for its ripple term, the
// logic's bench runs without one.
RippleFigures read_ripple(const std::string& path);
// Every file of the folder (tuning.txt, pushing.txt, cp.txt, cp_vctl.txt, lf.txt, pulse.txt,
// pulse_info.txt, ctle.txt, jitter.txt, pd.txt, iq.txt); cp.txt's icp_up_a and icp_dn_a must
// agree with cp_vctl.txt at 1.2 V (kCpVctlCheckV) within 1 %. With pushing false, pushing.txt
// is neither read nor needed (has_pushing false, pushing left at its defaults): the training and
// the eye use none of it (the ripple term is ripple.txt's), and the lane's model phase
// (benches/model/model.sh lane) runs no pushing runs.
constexpr double kCpVctlCheckV = 1.2;
Blocks read_blocks(const std::string& dir, bool pushing = true);

}  // namespace model
}  // namespace harx
