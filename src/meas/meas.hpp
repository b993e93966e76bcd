// harx-meas: the project's measurements of ngspice results, one function a measurement.
// Every function throws MeasError when its input is missing, garbled or empty, or when the
// measurement cannot be made (no clock edges, no crossings, a window outside the data); it never
// returns a zero or a partial answer instead. The command line (cli.cpp) prints the figures.
#pragma once
#include <cstddef>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace harx {
namespace meas {

// A measurement that cannot be made, or an input that is missing, garbled or empty.
struct MeasError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------------------------
// x with 9 significant digits, for messages.
std::string num(double x);
// x mod 1, in [0, 1).
double frac(double x);

// Signals: a column y against a strictly increasing time t (both from harx::Table).
// ---------------------------------------------------------------------------------------------
enum class Edge { rise, fall, any };

// Throws unless from < to and [from, to] lies inside [t.front(), t.back()].
void check_window(const std::vector<double>& t, double from, double to);

// Interpolated times in [from, to] where y crosses thr in the given direction. A sample is
// "above" when y > thr; a rising crossing lies between a sample not above and the next sample
// above, at the linearly interpolated time of y = thr. Checks the window first.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y,
                              double thr, Edge edge, double from, double to);

// Trapezoid integral of y over [from, to] (end points interpolated) and its mean (integral over
// the window's length).
double integral_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                     double to);
double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to);

// ---------------------------------------------------------------------------------------------
// prbs7: the x^7 + x^6 + 1 sequence and its PWL driver include.
// ---------------------------------------------------------------------------------------------
// Fibonacci LFSR: the register holds the last seven bits, bit 0 the newest; each step's new bit
// is bit 6 xor bit 5 (a[n] = a[n-7] xor a[n-6]); it is shifted in and is the output bit. The
// seed (1..127) is the register before the first bit.
std::vector<int> prbs7(int seed, std::size_t n);

struct PwlSpec {
  double ui = 0, t0 = 0, rise = 0, vod = 0, vcm = 0;
  bool has_hold = false;
  double hold = 0;  // open-circuit differential voltage p - n before t0 (V)
};
// Segments of one edge in the PWL: one, a linear ramp (constant slew, as a driver's output
// stage limited by its own slew). Every PWL corner is a breakpoint on which ngspice lands and
// after which it cuts its step to a tenth; the lane's first cut, with a raised cosine of eight
// segments, spent 15 to 23 % of its time points on them (docs/notes/lane-driver-edges.md).
// The shape stays general: point i of n has the level (1 - cos(pi i/n))/2, a raised cosine
// for n > 1 and the straight ramp for n = 1.
constexpr int kEdgeSegments = 1;
// 20-80% time of the kEdgeSegments-segment PWL edge, as a fraction of its duration (0.6 for
// the ramp).
double edge_20_80_fraction();
// The include text: Vdrv_p and Vdrv_n, open-circuit voltages vcm +/- vod/4 of a 50 ohm-a-side
// driver, bit k over [t0 + k*ui, t0 + (k+1)*ui), edges (kEdgeSegments segments) centred on the bit
// boundaries with a 20-80% time of spec.rise.
std::string prbs_pwl_include(const std::vector<int>& bits, const PwlSpec& spec,
                             const std::string& comment);

// Bits as one line of 0/1 characters (whitespace ignored, anything else an error).
std::vector<int> read_bits(const std::string& path);

// ---------------------------------------------------------------------------------------------
// compare: sampled streams against a reference.
// ---------------------------------------------------------------------------------------------
struct CompareResult {
  long errors = 0, bits = 0, phase = 0;
};
// samples[k][c] is column c at clock edge k (0/1). Column c at sample k carries reference bit
// (stride*(ncols*k + c) + phase) mod period. With fixed_phase < 0 the phase is searched over
// 0..period-1 and the one with the fewest errors (the smallest on a tie) is taken; no polarity
// inversion is tried.
CompareResult compare_streams(const std::vector<int>& ref, std::size_t period,
                              const std::vector<std::vector<int>>& samples, std::size_t stride,
                              long fixed_phase = -1);

// ---------------------------------------------------------------------------------------------
// eye: a waveform folded on the unit interval.
// ---------------------------------------------------------------------------------------------
struct EyeResult {
  double width_ui = 0, phase_ui = 0, height_v = 0;
  long crossings = 0, samples = 0;
  long ref_errors = -1;  // decision errors against the reference (with ref only)
};
// ref (optional, may be null): the bits the waveform carries; the samples are then classified by
// their reference bit (aligned by the phase with the fewest decision errors, modulo period)
// instead of by their side of the threshold, so that a closed eye gives a negative height.
EyeResult eye(const std::vector<double>& t, const std::vector<double>& y, double ui, double t0,
              double from, double to, double thr, const std::vector<int>* ref = nullptr,
              std::size_t period = 0);

// ---------------------------------------------------------------------------------------------
// freq and iq: clocks.
// ---------------------------------------------------------------------------------------------
struct FreqResult {
  double freq_hz = 0;
  long cycles = 0;
};
FreqResult frequency(const std::vector<double>& t, const std::vector<double>& y, double thr,
                     double from, double to);

struct IqResult {
  double signed_deg = 0;  // mean phase of q behind i, minus 90, in (-180, 180]
  long pairs = 0;
};
IqResult iq_phase(const std::vector<double>& t, const std::vector<double>& i, double thr_i,
                  const std::vector<double>& q, double thr_q, double from, double to);

// ---------------------------------------------------------------------------------------------
// wander: the recovered clock's crossings against the sent bits' grid.
// ---------------------------------------------------------------------------------------------
struct WanderResult {
  double wander_uipp = 0;   // max - min of the deviations from the mean phase (UI)
  double phase_ui = 0;      // the crossings' mean phase on the circle, in [0, 1)
  double rise_fall_ui = 0;  // mean deviation of the rising crossings minus that of the falling
  long crossings = 0;
};
// Fewest crossings (both edges) in the window that make a wander figure.
constexpr std::size_t kWanderMinCrossings = 8;
// Every crossing of thr (both directions) in [from, to], its phase against the grid of bit k
// over [t0 + k*ui, t0 + (k+1)*ui), phi = frac((tc - t0) / ui); the deviations from the phases'
// circular mean, each wrapped into (-0.5, 0.5]. Throws on fewer than kWanderMinCrossings
// crossings, no crossing of one direction, ui not positive, or deviations that span more than
// 0.5 UI (the phase is ambiguous: a clock that slips cycles).
WanderResult clock_wander(const std::vector<double>& t, const std::vector<double>& y, double ui,
                          double t0, double from, double to, double thr);

// ---------------------------------------------------------------------------------------------
// energy: supplies' delivered power.
// ---------------------------------------------------------------------------------------------
// Mean over [from, to] of -v*i, the power that a V source delivers with ngspice's sign of its
// current (positive into its + terminal, so negative while it delivers power).
double delivered_power(const std::vector<double>& t, const std::vector<double>& v,
                       const std::vector<double>& i, double from, double to);

// ---------------------------------------------------------------------------------------------
// pick and coverage: the ring's bands.
// ---------------------------------------------------------------------------------------------
struct TuningPoint {
  double band = 0, vfine = 0, freq_ghz = 0;
};
struct BandPick {
  double band = 0, vfine = 0, freq_ghz = 0;
};
// The band whose frequency range holds the target farthest from its ends (the lower band on a
// tie), vfine interpolated on its curve. Each band needs two points or more and a strictly
// monotonic curve.
BandPick pick_band(const std::vector<TuningPoint>& pts, double target_ghz);
// The contiguous span of the union of the bands' ranges that holds the frequency.
std::pair<double, double> coverage(const std::vector<TuningPoint>& pts, double around_ghz);

// ---------------------------------------------------------------------------------------------
// hbt-list, vce, vce-script: HBT stress.
// ---------------------------------------------------------------------------------------------
struct Hbt {
  std::string path, type, c, e;
};
// Every X instance of npn13G2, npn13G2l or npn13G2v and every bare Q element of one of those
// models (`QNAME C B E [S] MODEL ...`; any other model throws) in the expanded hierarchy of the
// deck (its first line is the title), after the extra files (definitions, read as if included
// first).
std::vector<Hbt> list_hbts(const std::string& deck, const std::vector<std::string>& extra = {});
// Reads `PATH TYPE NODE_C NODE_E` lines (hbt-list's output).
std::vector<Hbt> read_hbt_list(const std::string& path);
// Minimum BVCEO of the type (case-insensitive), from the kit's process specification.
double bvceo_min(const std::string& type);

struct VceEntry {
  std::string path, type;
  double vce_max = 0;
};
std::vector<VceEntry> read_vce_list(const std::string& path);
struct VceMargin {
  double margin_v = 0;
  std::string worst;
};
VceMargin vce_margin(const std::vector<VceEntry>& list);
// ngspice control lines (for `.include` inside the bench's .control block, after `tran`, with
// the transient plot current) that write `PATH TYPE VCE_MAX` for each device to result.
std::string vce_script(const std::vector<Hbt>& hbts, double from, double to,
                       const std::string& result);

// ---------------------------------------------------------------------------------------------
// The command line: returns the exit code (0 done, 1 measurement or input failed, 2 usage).
// ---------------------------------------------------------------------------------------------
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
std::string help_text();

}  // namespace meas
}  // namespace harx
