// The worker of one (cell, corner): one ngspice session, its operating points, and each event's run
// through the cache, with the step control and the settling check.
#pragma once

#include <map>
#include <memory>
#include <nlohmann/json.hpp>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterize/fixture.h"
#include "measure/trace.h"
#include "spice/cache.h"
#include "spice/ngspice.h"

namespace uvix::characterize {

using nlohmann::json;

// A point's own failure: printed with the cell and the point, never replaced by a value.
struct PointError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One event of an arc: the input's edge in one side state.
struct Event {
  std::string id, input, output;
  bool in_rise = true, out_rise = true;
  std::map<std::string, bool> side;  // the other inputs
  std::string when;
  std::map<std::string, bool> before() const {
    auto s = side;
    s[input] = !in_rise;
    return s;
  }
  std::map<std::string, bool> after() const {
    auto s = side;
    s[input] = in_rise;
    return s;
  }
};

// What a cached record rests on besides its circuit and changes: the models' identity, the ngspice
// library's hash, the measurement code's version, the settling bounds and the thresholds.
std::string run_identity(const std::string& models, const std::string& ngspice, const std::string& measure_version,
                         const Options& opt, const liberty::Thresholds& th);
// The cache key of one run: the circuit with its netlist named by its text, the run's changes and
// the identity.
std::string point_key(const std::string& keyed_circuit, const std::vector<std::string>& changes,
                      const std::string& identity);

// The crossings that time one event's stages: for each stage whose output switches, the output at
// half swing and each switching gate of its conducting path into the output at 20, 50 and 80%.
struct StageTiming {
  int stage = 0;
  std::string output;
  bool output_rise = true;
  std::vector<std::pair<std::string, bool>> gates;  // node and its edge (true: rising)
};

json trace_json(const measure::Trace& t);
measure::Trace trace_from(const json& j);

class Worker {
 public:
  Worker(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt);

  const Fixture& fixture() const { return f_; }
  int runs() const { return session_ ? session_->runs() : 0; }
  int cached() const { return cached_; }
  std::string version() const { return session_ ? session_->version() : ""; }

  // The event that this input edge makes in this side state.
  Event event(const std::string& input, bool in_rise, const std::map<std::string, bool>& side) const;
  // Every side state of every arc, both input edges, each event once.
  std::vector<Event> events() const;

  // Operating point in a full input state: every watched vector.
  std::map<std::string, double> dc(const std::map<std::string, bool>& state, bool leakage);

  // One event at one point; the record holds the trace, its stop time and its largest step. A
  // point runs again with a longer window when it has not settled, and with a shorter step when its
  // output edge came out shorter than the guess that set the step.
  json point(const Event& e, double slew, double load, double settle_guess, double edge_guess);

  // Figures of one event from its record, in SI units.
  json evaluate(const Event& e, const json& rec, double slew, double load);

  // The stages that switch between two operating points, and the gates that time them.
  std::vector<StageTiming> stage_timings(const std::map<std::string, double>& before,
                                         const std::map<std::string, double>& after) const;
  // Their probe levels, in the order that evaluate() reads them after the arc's own four.
  std::vector<measure::Level> stage_levels(const std::vector<StageTiming>& timings) const;

 private:
  std::map<std::string, double> dc_run(const std::map<std::string, bool>& state, bool leakage);
  // The run's 0-100% output edge; 0 when the output never crossed its slew thresholds.
  double output_edge(const measure::Trace& tr, const Event& e) const;
  void ensure();
  void restore(bool leakage);
  std::string key_of(const std::vector<std::string>& ch) const;
  // The alter lines and the tran of one run; the largest step follows ramp and output edge.
  std::vector<std::string> changes(const Event& e, double slew, double load, double tstop, double edge) const;
  measure::Trace simulate(const std::vector<std::string>& ch, const Event& e, double tstop);

  // Empty when every pin sits at its DC after-state and every supply's tail is small.
  std::string unsettled(const measure::Trace& tr, const std::map<std::string, double>& after, const Event& e) const;

  const Cell& cell_;
  const liberty::HeaderFacts& h_;
  liberty::Thresholds th_;  // the header's delay and slew thresholds, as every point measures them
  const spice::Netlist& net_;
  const Options& opt_;
  Fixture f_;
  spice::Cache cache_;
  std::string circuit_, keyed_circuit_, identity_;
  std::unique_ptr<spice::Session> session_;
  std::map<std::string, std::map<std::string, double>> memo_;  // operating points of this worker
  int cached_ = 0;
};

}  // namespace uvix::characterize
