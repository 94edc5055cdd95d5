// The model of record: crowbar filed by stage on the inverters' shapes, Miller return for the
// event as a whole on the cell's own slew profile (Cross-current model, section Model of record).
#pragma once

#include <array>
#include <nlohmann/json.hpp>
#include <string>
#include <utility>
#include <vector>

#include "liberty/ast.h"
#include "model/reference.h"

namespace uvix::model {

// ln Q as a polynomial in u = ln(slew / 1 ns) and w = ln(load / (DS * lambda) / 1 fF + offset)
struct Form {
  int slew_degree = 3, load_degree = 3, total_degree = 4;
  double load_offset = 3e-15;  // F a unit of DS
  std::string name() const;    // e.g. "u3 w3 t4, offset 3 fF"
  bool operator==(const Form& o) const;
};

// Exponents (i, j) of u^i w^j in coefficient order, the constant term left out
std::vector<std::pair<int, int>> monomials(const Form& form);

struct Shape {
  Form form;
  std::vector<double> coefficients;  // one a monomial
  // ln of the shape at a slew (s) and a load a unit of DS (F), the load divided by exp(log_shift)
  double operator()(double slew, double load_per_ds, double log_shift = 0) const;
};

// Slews (s) and loads a unit of DS (F) of the training grids
struct Range {
  double slew_min = 0, slew_max = 0, load_min = 0, load_max = 0;
  bool contains(double slew, double load_per_ds) const;  // within 0.1% of each end
};

// A grid reaching outside the fit's range
class RangeError : public ModelError {
 public:
  using ModelError::ModelError;
};

// Throws RangeError naming the first slew or load (SI) of the grid outside the range, loads divided
// by the event's DS, and ModelError on an empty grid or one that is not ascending and above zero.
void check_grid(const Range& range, const std::vector<double>& slews, const std::vector<double>& loads, double ds);

// The inverters' shapes, one a contributor and output edge, and the drive strength they were fitted with
struct Shapes {
  Shape crowbar_rise, crowbar_fall, miller_rise, miller_fall;
  std::string ds_choice = "output_edge";
  Range range;
  const Shape& crowbar(bool output_rise) const { return output_rise ? crowbar_rise : crowbar_fall; }
  const Shape& miller(bool output_rise) const { return output_rise ? miller_rise : miller_fall; }
};

// Each load shift is held to |ln lambda| <= kShiftBound.
inline constexpr double kShiftBound = 2.0;

// An inner stage's load does not follow the pin's, so its shape is read at this load a unit of DS,
// and its amplitude from the nominal run carries the rest.
inline constexpr double kInnerLoad = 3e-15;

// One channel-connected stage's crowbar: amplitude * exp(shape(s_in, L / DS, ln lambda))
struct StageModel {
  std::string output;           // the stage's output node
  bool output_rise = false;     // the stage's own output edge, which picks its shape
  bool drives_output = true;    // its output is the cell's, so it sees the pin's load
  double amplitude = 0;         // C
  double log_shift = 0;         // ln lambda
  bool at_bound = false;        // the nominal runs asked for a shift past the bound
  // The stage's input slew against the pin's (s, ascending) at the nominal runs' light load; empty
  // when the pin drives the stage.
  std::vector<double> pin_slews, input_slews;
};

// Q_m = floor + (profile(s) - floor) * miller_shape(s, L) / miller_shape(s, 3 fF * DS)
struct MillerModel {
  std::array<double, 3> slews{}, charges{};  // s, C: the runs at 12.5 ps, 0.2 ns and 1.2 ns, 3 fF * DS
  double profile_load = 0;                   // F, the three runs' load
  double floor = 0;                          // C
  double log_shift = 0;
  bool at_bound = false;
};

// One (arc, side state, output edge) of a cell
struct EventModel {
  std::string cell, id, input, output, when;
  bool output_rise = false;
  double ds = 1, vdd = 0, q_state = 0;  // q_state in C
  std::vector<StageModel> stages;
  MillerModel miller;
};

struct Charges {
  double q_xc = 0, q_m = 0;          // C, as modelled: either may come out below zero
  std::vector<double> stage_xc;      // one a stage
};

// The model at a point, SI units
Charges predict(const Shapes& shapes, const EventModel& event, double slew, double load);

// E = VDD * (Q_state + Q_xc - Q_m), a contributor below zero taken as zero (J). `clipped`, when
// given, counts the contributors so taken.
double internal_energy(const EventModel& event, const Charges& charges, int* clipped = nullptr);

// One training table: Q over the grid of one inverter event, the loads divided by the DS choice
struct TrainingTable {
  std::string cell, event;
  bool output_rise = false;
  double ds = 1;
  std::vector<double> slews, loads;       // s, F
  std::vector<std::vector<double>> q;     // C, [slew][load]
};

// Which contributor a table or shape holds
enum class Contributor { Crowbar, Miller };
const char* contributor_name(Contributor c);

// Tables of the measurement records of kTrainingCells, one an event, for a contributor and DS choice.
// Throws ModelError on a record of another cell or a garbled one.
std::vector<TrainingTable> training_tables(const std::vector<nlohmann::json>& measures,
                                           const std::vector<nlohmann::json>& nominals, Contributor contributor,
                                           const std::string& ds_choice);

// Least squares on ln Q of the tables of one output edge, each table with its own constant. Points
// under 1e-4 of their table's greatest are left out (on the inverters only crowbar has such points),
// and every point is weighted by the square root of its share of that greatest. Throws FitError when
// the tables cannot fix the form.
Shape fit_shape(const std::vector<TrainingTable>& tables, bool output_rise, const Form& form, Contributor contributor);

// Amplitudes, shifts, profile and floor of every event of one cell from its nominal record alone.
// Throws ModelError on a garbled record or one that lacks a run the model needs.
std::vector<EventModel> calibrate(const Shapes& shapes, const nlohmann::json& nominal);

// ---- The choice of form and DS (Cross-current model, section Choice)

// Every form the choice weighs, and the DS candidates
std::vector<Form> candidate_forms();
extern const std::vector<std::string> kDriveChoices;

// One direction of one candidate: fitted on `train`, calibrated on `test`'s nominal runs and judged
// over `test`'s grid at the points holding at least 5% of the table's greatest
struct CrossScore {
  Contributor contributor = Contributor::Crowbar;
  Form form;
  std::string ds_choice, train, test, event;
  bool output_rise = false;
  int points = 0;
  double median = 0, p90 = 0, worst = 0;  // |modelled / simulated - 1|
};

struct Choice {
  Form crowbar, miller;
  std::string ds_choice;
  std::vector<CrossScore> scores;  // every candidate, both directions, both edges
};

// The score of a candidate: the greatest p90 over its directions and edges
double candidate_score(const std::vector<CrossScore>& scores, Contributor c, const Form& form,
                       const std::string& ds_choice);

// A candidate displaces the best so far only when its score is lower by more than kScoreTie of the
// best: scores that differ in their last digits, as the DS candidates' do since each cell's load shift
// absorbs a constant factor, are a tie, which goes to the earlier candidate on every machine.
constexpr double kScoreTie = 1e-9;
bool scores_better(double score, double best);

// DS and the crowbar form together on the crowbar scores, then the Miller form with that DS
Choice choose(const std::vector<nlohmann::json>& measures, const std::vector<nlohmann::json>& nominals);

// ---- xc_model.json's "record"

// The choice, the shapes fitted on both inverters, and every cell's events from its nominal record
nlohmann::json record_model(const std::vector<nlohmann::json>& measures, const std::vector<nlohmann::json>& nominals);

// An event or range that no prediction can use (a DS or load not above zero, slews not ascending, a
// value not finite, an empty range) throws ModelError.
void check_event(const EventModel& event);
void check_range(const Range& range);

Shapes read_shapes(const nlohmann::json& record);
// One cell's events from the record; a missing cell throws ModelError.
std::vector<EventModel> read_events(const nlohmann::json& record, const std::string& cell);

nlohmann::json to_json(const Shape& shape);
nlohmann::json to_json(const EventModel& event);
Shape shape_from_json(const nlohmann::json& j);
EventModel event_from_json(const nlohmann::json& j);

// ---- Liberty attributes beside each internal_power group

// Library units: the charges are written as Ceff = Q / VDD in capacitance units, slews in time units.
struct Units {
  double time_scale = 1e-9, cap_scale = 1e-12;  // s, F a unit
  double vdd = 1.8;                             // V, the library's nom_voltage
};

// define(...) statements for the library group, one an attribute
std::vector<liberty::Node> attribute_defines();

// The attributes of one internal_power group: both output edges' events and the shapes
std::vector<liberty::Node> attributes(const Shapes& shapes, const EventModel& rise, const EventModel& fall,
                                      const Units& units);

// Shapes and one edge's event read back from an internal_power group; a missing or garbled
// attribute throws ModelError.
std::pair<Shapes, EventModel> read_attributes(const liberty::Node& internal_power, bool output_rise, const Units& units);

}  // namespace uvix::model
