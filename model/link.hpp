// harx-model: Link, the receiver slice closed around its logic, advanced event by event.
//
// Events, each at its own time and never on a fixed grid:
//   * the ring's quarters (I rising, Q rising, I falling, Q falling): the sampler decides at I
//     (both edges, the data) and at Q rising (the edge sample); the PD's outputs change after I
//     falls; the divider counts I rising, its clk_word and fdiv edges clock the logic;
//   * the charge pump's delayed changes (the PD's decisions reaching vctl after the latency);
//   * clk_ref's edges (an ideal 156.25 MHz reference): the logic's clock, its register bus
//     (driven at the falling edges) and the release of rst_n.
// The data bits are drawn as far as each sampling instant asks (Channel::v). Between two
// events the loop filter moves exactly under its constant input and the ring's phase advances
// by the midpoint rule; the pump's current follows vctl (cp_vctl.txt) from one event to the next. Ties fall in that order: charge pump, ring, clk_ref.
#pragma once
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "blocks.hpp"
#include "ctrl.hpp"
#include "stages.hpp"

namespace harx {
namespace model {

struct LinkConfig {
  DataSource::Config data;
  Ring::Config ring;
  double vdd = 1.2;           // V, the corner's vdd (the preset's level is cp.txt's preset_v)
  // The preset's resistance (cp.txt's preset_ohm), the PD's delay (pd.txt), the pump's up and
  // down latencies (cp.txt), its currents against vctl (cp_vctl.txt) and the ring's edges
  // (iq.txt) come from the blocks; ring's iq fields are overwritten by iq.txt's.
  double threshold = 0;       // V, the sampler's offset (the block runs have no mismatch)
  bool with_ctrl = true;      // false: the controls are held as set (unit tests)
  // Overrides of the block figures for loop studies (<= 0: the block run's value).
  double r1 = 0, c1 = 0, icp = 0;
};

struct DataSample {
  double t = 0;
  int d = 0;
  int i_rising = 0;
};

class Link {
 public:
  Link(const Blocks& b, const LinkConfig& c);
  ~Link();
  // Runs every event up to time t.
  void run_to(double t);
  double now() const { return t_; }

  // ---- the logic's side (with_ctrl) ----
  // rst_n rises at the first clk_ref falling edge at or after t.
  void release_reset_at(double t) { t_rst_release_ = t; }
  double reset_release_time() const { return t_rst_done_; }
  void write(int addr, std::uint32_t value);  // queued; taken at the next free bus cycle
  std::uint32_t read(int addr);                // runs the link until the value is back
  const CtrlOutputs& outputs() const { return out_; }

  // ---- held controls (with_ctrl = false) ----
  void set_band(int b);
  void set_pd_en(int v);
  void set_preset(int v);
  void set_ring_en(int v);
  void set_div_reset(bool in_reset) { div_.set_reset(in_reset); }

  // ---- records ----
  struct Handover {
    double t = -1, f = 0, vctl = 0;
    int band = -1;
  };
  const std::vector<Handover>& handovers() const { return handovers_; }
  const std::vector<double>& lock_rises() const { return lock_rises_; }
  const std::vector<double>& lock_falls() const { return lock_falls_; }
  double cal_fail_time() const { return t_cal_fail_; }

  // ---- observers ----
  std::function<void(const DataSample&)> on_data;
  // Each quarter of the ring (0 I rising, 1 Q rising, 2 I falling, 3 Q falling), called once
  // the quarter's samples, PD and divider have acted.
  std::function<void(double t, int quarter)> on_edge;

  // ---- stages ----
  DataSource& source() { return *src_; }
  Channel& channel() { return *ch_; }
  Ring& ring() { return *ring_; }
  LoopFilter& filter() { return *lf_; }
  ChargePump& pump() { return *cp_; }
  Deserialiser& deser() { return des_; }
  const Divider32& divider() const { return div_; }
  const StepResponse& step() const { return *step_; }
  double ring_freq() const { return ring_->freq(t_, lf_->vctl()); }
  long ctrl_evals() const { return ctrl_ ? ctrl_->evals() : 0; }

 private:
  void advance_to(double t1);
  double next_ring_time() const;
  void ring_event(double t);
  void ref_edge(double t);
  void clocks_changed();
  void apply(const CtrlOutputs& o);
  void input_changed() { lf_->set_input(cp_->current(lf_->vctl())); }

  LinkConfig c_;
  std::unique_ptr<StepResponse> step_;
  std::unique_ptr<DataSource> src_;
  std::unique_ptr<Channel> ch_;
  std::unique_ptr<Sampler> smp_;
  AlexanderPD pd_;
  std::unique_ptr<ChargePump> cp_;
  std::unique_ptr<LoopFilter> lf_;
  std::unique_ptr<Ring> ring_;
  Divider32 div_;
  Deserialiser des_;
  std::unique_ptr<Ctrl> ctrl_;
  CtrlOutputs out_;
  bool first_apply_ = true;
  double t_ = 0;
  long ref_edges_ = 0;  // clk_ref edges made; edge n at n * 3.2 ns, rising when n is even
  int clk_word_ = 0, fdiv_ = 0;
  double t_rst_release_ = 1e300, t_rst_done_ = -1;
  int rst_n_ = 0;
  struct BusOp {
    int addr;
    std::uint32_t wdata;
    int we;
    long id;
  };
  std::deque<BusOp> bus_q_;
  bool bus_busy_ = false;
  BusOp bus_cur_{};
  long bus_next_id_ = 0, bus_done_id_ = -1;
  std::uint32_t bus_result_ = 0;
  std::vector<Handover> handovers_;
  std::vector<double> lock_rises_, lock_falls_;
  double t_cal_fail_ = -1;
};

}  // namespace model
}  // namespace harx
