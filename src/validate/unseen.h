// The unseen-point bench: a written library's tables against direct ngspice runs at points no
// table was built from (Proof, section Unseen points).
#pragma once

#include <cstdint>
#include <iosfwd>
#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "model/record.h"
#include "validate/judge.h"
#include "validate/points.h"
#include "validate/ratio.h"
#include "validate/table.h"

namespace uvix::validate {

// A direct run that ngspice could not finish: a failed point, where any other BenchError is input
// the bench cannot use.
class RunFailed : public BenchError {
 public:
  using BenchError::BenchError;
};

// One (arc, side state, output edge) of a cell, with the written tables that hold it.
struct Case {
  std::string cell, input, output, when;
  std::map<std::string, bool> side;
  bool input_rise = true, output_rise = true;
  Table delay, transition, energy;  // cell_rise, rise_transition, rise_power for an output rise
  liberty::Node power;              // the internal_power group, with the model's attributes when it has them
  std::vector<Point> points;
  std::string arc() const { return input + "->" + output; }
  std::string edge() const { return output_rise ? "rise" : "fall"; }
};

// Every arc of the kit's structure, each side state against its own timing and internal_power
// group of the written cell (the group whose `when` is the state's, else the one without `when`),
// both output edges. A table or group that is missing throws BenchError. No point is drawn within
// 0.1% of an index value or of `avoid_slews` (library units: the nominal runs' slews, so that no
// bench point is a nominal point).
std::vector<Case> plan_cell(const liberty::Node& library, const liberty::Node& cell_group,
                            const characterize::Cell& structure, std::uint64_t seed, int count,
                            const std::vector<double>& avoid_slews = {});

// The table entries of one case against its direct runs (SI units, one a point, in order), and the
// model's crowbar where the power group carries its attributes. A run of the other output edge, or
// attributes that cannot be read, throw BenchError.
std::vector<Comparison> judge_case(const Case& c, const liberty::HeaderFacts& units,
                                   const std::vector<nlohmann::json>& runs, const Bar& bar);

// The direct runs of every case of one cell, at the converged settings of `run`, through the
// worker and its cache; a failed run throws RunFailed. `direct`, when given, receives each run's figures,
// case by case and point by point.
std::vector<Comparison> run_cell(const std::vector<Case>& cases, const characterize::Cell& structure,
                                 const liberty::HeaderFacts& units, const spice::Netlist& net,
                                 const characterize::Options& run, const Bar& bar, int* runs = nullptr,
                                 int* cached = nullptr, std::vector<nlohmann::json>* direct = nullptr,
                                 std::ostream* progress = nullptr);

// The direct runs of the cases' points in order, at the converged settings of `run`; a failed run
// throws RunFailed. Progress, when asked for, names the cell, the corner and `what`.
std::vector<nlohmann::json> direct_runs(const std::vector<Case>& cases, const characterize::Cell& structure,
                                        const liberty::HeaderFacts& units, const spice::Netlist& net,
                                        const characterize::Options& run, int* runs = nullptr, int* cached = nullptr,
                                        const std::string& what = "points", std::ostream* progress = nullptr);

// The model of record of a case's edge, read from its power group's attributes; BenchError when absent
// or garbled.
std::pair<model::Shapes, model::EventModel> case_model(const Case& c, const liberty::HeaderFacts& units);

// ---- Ratio gates (Proof, section Ratio gates)

struct RatioGate {
  std::string cell, arc, when, edge;
  model::Contributor contributor = model::Contributor::Crowbar;
  double table_greatest = 0;          // C, of the event's own measured table
  std::vector<Point> points;          // library units, kind "ratio"
  std::vector<double> simulated, modelled;  // C
  RatioVerdict verdict;
  std::string name() const;           // e.g. crowbar sky130_fd_sc_hd__inv_1 A->Y fall
};

// Two gates a case, crowbar and Miller, their points from the event's own table in the measurement
// record (SI), which must hold the case's event exactly once.
std::vector<RatioGate> plan_ratio(const std::vector<Case>& cases, const nlohmann::json& measure,
                                  const liberty::HeaderFacts& units);

// Direct runs at the points of every applicable gate, the model at the same points, and each verdict;
// a gate under kRatioApplicable is judged not applicable without a run.
void run_ratio(std::vector<RatioGate>& gates, const std::vector<Case>& cases, const characterize::Cell& structure,
               const liberty::HeaderFacts& units, const spice::Netlist& net, const characterize::Options& run,
               int* runs = nullptr, int* cached = nullptr, std::ostream* progress = nullptr);

// crowbar_ratio_fails, _judged, _not_applicable, _low and _high (only when some gate is judged), the same
// for miller, and the gates' constants; with `suffix` only the counts.
void print_ratio(std::ostream& out, const std::vector<RatioGate>& gates, const std::string& suffix = "");

// The gate step's row of one cell (judge.h) with its ratio gates: a failed gate leaves the cell out and
// counts as a miss, and each gate not applicable is named with its table's greatest charge.
std::string status_row(const std::string& corner, const std::string& cell, const std::vector<Comparison>& got,
                       const std::vector<RatioGate>& gates, const std::string& time_unit, const std::string& cap_unit);

// One line a gate; read_ratio_csv takes exactly what write_ratio_csv wrote.
void write_ratio_csv(std::ostream& out, const std::vector<RatioGate>& gates, bool header = true);

struct RatioRow {
  std::string cell, arc, when, edge, contributor, status, reason;
  double ratio = 0, table_greatest = 0, set_greatest = 0;  // C
  int points = 0;
};
// A missing file, another header or a garbled line throws BenchError.
std::vector<RatioRow> read_ratio_csv(const std::string& path);

// The charges of the direct runs, a line a point, for the models that are judged at the same points
// (SI units; the event id as characterisation names it).
void write_runs_csv(std::ostream& out, const std::vector<Case>& cases, const std::vector<nlohmann::json>& direct,
                    bool header = true);

struct DirectRun {
  std::string cell, event, arc, when, edge, kind;
  double slew = 0, load = 0, vdd = 0;  // SI
  double q_xc = 0, q_xc_window = 0, q_m = 0, q_state = 0, energy = 0;
};
// Exactly what write_runs_csv wrote; a missing file, another header or a garbled line throws.
std::vector<DirectRun> read_runs_csv(const std::string& path);

// One line a comparison, with its header; read_csv takes exactly what write_csv wrote.
void write_csv(std::ostream& out, const std::vector<Comparison>& all);
std::vector<Comparison> read_csv(const std::string& path);

}  // namespace uvix::validate
