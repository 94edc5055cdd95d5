// What one transient leaves behind: crossings, integrals and the window's edge values, kept as
// running sums while ngspice sends each accepted time point. No waveform is stored.
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "measure/charge.h"
#include "spice/ngspice.h"

namespace uvix::measure {

// A level crossing to find: the last time the vector passes `level` going up (rise) or down.
struct Level {
  std::string vec;
  double level = 0;
  bool rise = true;
};

// A transistor channel: ngspice's [id] is the channel current's magnitude, flowing from the
// higher-potential terminal to the lower, so the drain-to-source current is id * sign(Vd - Vs).
// A terminal on a supply has no vector: its voltage is the constant given.
struct Channel {
  std::string id;  // the [id] vector; the signed integral is stored under this name
  std::string drain, source;  // node vectors, or "" for a constant
  double drain_volts = 0, source_volts = 0;
};

// Drain-to-source current from [id] and the terminal voltages.
inline double channel_current(double id, double vd, double vs) { return vd > vs ? id : vd < vs ? -id : 0.0; }

struct ProbeSpec {
  double t0 = 0;                        // the window's start: integrals run from here
  std::vector<Level> levels;            // crossings to time
  std::vector<std::string> integrate;   // vectors integrated over the window (trapezoids)
  std::vector<Channel> channels;        // drain-to-source channel currents integrated over the window
  // When set (one slot pair per channel), each stage's crowbar flow is integrated too, under
  // flow_name(stage).
  Filing filing;
  std::vector<std::string> watch;       // vectors whose start, end, least and greatest values are kept
  double t_check = -1;                  // when set, the watched values at this time too (for stationarity)
};

struct Trace {
  int points = 0;
  double t_start = 0, t_end = 0;
  std::vector<double> cross;             // one per Level: time of its last crossing, NaN if none
  std::vector<int> cross_count;          // one per Level: crossings either way (a glitch shows as more than 1)
  std::map<std::string, double> integral;
  std::map<std::string, double> start, end, least, greatest;
  std::map<std::string, double> at_check;  // watched values at t_check, empty when it was not reached
  // One per Level: each integrated vector's integral from t0 to the level's last crossing, empty
  // when it has none.
  std::vector<std::map<std::string, double>> integral_at_cross;
};

// The running sums of one analysis. Throws std::runtime_error from finish() when a vector of the
// spec was never sent, so a missing vector fails the point instead of reading as zero.
class Probe : public spice::Observer {
 public:
  explicit Probe(ProbeSpec spec);
  void begin(const std::vector<std::string>& names) override;
  void point(const std::vector<double>& values) override;
  Trace finish() const;

 private:
  ProbeSpec spec_;
  bool begun_ = false;
  int t_index_ = -1;
  std::vector<int> lvl_index_, int_index_, watch_index_;
  std::vector<int> ch_id_, ch_d_, ch_s_;  // -1: the terminal's constant
  double ch_value(size_t k, const std::vector<double>& v) const;
  std::vector<std::string> missing_;
  std::vector<double> prev_;
  bool have_prev_ = false;
  Trace tr_;
  std::vector<double> sums_, ch_sums_;
  // Each stage's crowbar flow in the previous row and its running integrals.
  std::unique_ptr<Crowbar> crowbar_;
  std::vector<double> sep_prev_, sep_cur_, sep_sums_, ds_;
  bool separating() const { return crowbar_ != nullptr; }
  void separation_row(const std::vector<double>& v, std::vector<double>& out);
};

// The integral of one stage's crowbar flow in a trace.
inline std::string flow_name(int stage) { return "xc:flow:" + std::to_string(stage); }

// Linear crossing time between two samples, as the probe takes it.
double interpolate_crossing(double t1, double v1, double t2, double v2, double level);

}  // namespace uvix::measure
