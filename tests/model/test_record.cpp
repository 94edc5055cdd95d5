// The model of record on synthetic tables and hand-built records.
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "model/record.h"

using namespace uvix::model;
using nlohmann::json;

namespace {

// Grid of the synthetic tables, loads a unit of DS
const std::vector<double> kSlews = {1e-11, 5e-11, 2e-10, 6e-10, 1.5e-9};
const std::vector<double> kLoads = {5e-16, 3e-15, 1.2e-14, 5e-14, 1.4e-13};

// u2 w2 t3 with its coefficients in monomial order: w, w^2, u, uw, uw^2, u^2, u^2 w
const Form kFitForm{2, 2, 3, 3e-15};
const std::vector<double> kFitCoefficients = {-0.6, 0.05, 0.4, -0.03, 0.004, 0.02, -0.01};

// ln Q of kFitForm written out, apart from the table's constant
double known_shape(double slew, double load_per_ds) {
  double u = std::log(slew / 1e-9), w = std::log(load_per_ds / 1e-15 + 3);
  const std::vector<double>& c = kFitCoefficients;
  return c[0] * w + c[1] * w * w + c[2] * u + c[3] * u * w + c[4] * u * w * w + c[5] * u * u + c[6] * u * u * w;
}

TrainingTable synthetic_table(const std::string& cell, double ds, double constant, bool output_rise = true) {
  TrainingTable t;
  t.cell = cell;
  t.event = output_rise ? "A:fall" : "A:rise";
  t.output_rise = output_rise;
  t.ds = ds;
  t.slews = kSlews;
  for (double load : kLoads) t.loads.push_back(load * ds);
  for (double slew : kSlews) {
    std::vector<double> row;
    for (double load : t.loads) row.push_back(std::exp(constant + known_shape(slew, load / ds)));
    t.q.push_back(row);
  }
  return t;
}

// The two inverters' rising-output tables, and a falling one the fit must pass over
std::vector<TrainingTable> synthetic_tables() {
  std::vector<TrainingTable> tables = {synthetic_table("sky130_fd_sc_hd__inv_1", 1.0, std::log(1e-15)),
                                       synthetic_table("sky130_fd_sc_hd__clkinv_8", 7.5, std::log(4e-14))};
  TrainingTable other = synthetic_table("sky130_fd_sc_hd__inv_1", 1.0, std::log(1e-15), false);
  for (auto& row : other.q)
    for (double& q : row) q *= 1 + 0.3 * std::sin(q * 1e16);
  tables.push_back(other);
  return tables;
}

double greatest(const TrainingTable& t) {
  double g = 0;
  for (const auto& row : t.q)
    for (double q : row) g = std::max(g, q);
  return g;
}

double coefficient_error(const Shape& shape) {
  double worst = 0;
  for (size_t k = 0; k < kFitCoefficients.size(); ++k)
    worst = std::max(worst, std::fabs(shape.coefficients.at(k) - kFitCoefficients[k]));
  return worst;
}

// "range", "model" or "" as check_grid answers
std::string grid_failure(const Range& range, const std::vector<double>& slews, const std::vector<double>& loads,
                         double ds) {
  try {
    check_grid(range, slews, loads, ds);
  } catch (const RangeError&) {
    return "range";
  } catch (const ModelError&) {
    return "model";
  }
  return "";
}

// ---- Calibration

// Crowbar u1 w1 t2 (w, u, uw) on both edges, Miller u1 w1 t2 on the rising edge
Shapes calibration_shapes() {
  Shapes shapes;
  shapes.crowbar_rise = {Form{1, 1, 2, 3e-15}, {-0.7, 0.4, 0.05}};
  shapes.crowbar_fall = {Form{1, 1, 2, 1e-15}, {-0.5, 0.6, -0.02}};
  shapes.miller_rise = {Form{1, 1, 2, 3e-15}, {-0.4, 0.3, 0.1}};
  shapes.miller_fall = {Form{1, 1, 2, 3e-15}, {-0.2, 0.1, 0.05}};
  shapes.ds_choice = "output_edge";
  shapes.range = {1e-11, 1.5e-9, 5e-16, 1.4e-13};
  return shapes;
}

// What the nominal runs are built from
struct Truth {
  double amplitude = 2e-15, shift = -0.3;
  double floor = 1e-16, miller_shift = 0.4;
  std::array<double, 3> profile = {4e-16, 3e-16, 2.5e-16};  // fast light, mid, nominal
};

constexpr double kDriveStrength = 2.0;

struct RunPlan {
  std::string role;
  double slew, load;
};

const std::vector<RunPlan> kRuns = {{"nominal", 1.2e-9, 3e-15}, {"slow", 1.2e-9, 2.5e-14}, {"mid", 2e-10, 3e-15},
                                    {"fast", 1.25e-11, 3e-15},  {"fast", 1.25e-11, 2.5e-14}};

json stage_json(const std::string& output, bool output_rise, const std::string& input, double input_slew, double q_xc) {
  return {{"output", output},
          {"q_xc", q_xc},
          {"timing", {{"output_rise", output_rise}, {"input", {{"node", input}, {"t20", 0.0}, {"t80", input_slew}}}}}};
}

// One rising-output event of a cell whose pin A drives the stage Y. Its crowbar and Miller charges
// follow the shapes at the truth's amplitude, shifts and floor.
json nominal_record(const Shapes& shapes, const Truth& truth) {
  const Shape& miller = shapes.miller_rise;
  double reference = 3e-15 / kDriveStrength;
  auto ratio = [&](double slew, double load) {
    return std::exp(miller(slew, load / kDriveStrength, truth.miller_shift) -
                    miller(slew, reference, truth.miller_shift));
  };

  json runs = json::array();
  for (const RunPlan& plan : kRuns) {
    double q_xc = truth.amplitude * std::exp(shapes.crowbar_rise(plan.slew, plan.load / kDriveStrength, truth.shift));
    double light = plan.slew == 1.2e-9 ? truth.profile[2] : plan.slew == 2e-10 ? truth.profile[1] : truth.profile[0];
    double q_m = truth.floor + (light - truth.floor) * ratio(plan.slew, plan.load);
    runs.push_back({{"role", plan.role},
                    {"slew", plan.slew},
                    {"load", plan.load},
                    {"q_m", q_m},
                    {"stages", json::array({stage_json("Y", true, "A", plan.slew, q_xc)})}});
  }
  json event = {{"id", "A:fall"},
                {"input", "A"},
                {"output", "Y"},
                {"when", ""},
                {"output_rise", true},
                {"ds", {{"output_edge", kDriveStrength}, {"weaker_network", 3.0}, {"geometric_mean", 2.5}}},
                {"q_state", 1e-15},
                {"runs", runs}};
  return {{"cell", "sky130_fd_sc_hd__test_1"}, {"vdd", 1.8}, {"events", json::array({event})}};
}

json& runs_of(json& record) { return record["events"][0]["runs"]; }

void drop_runs(json& record, const std::string& role, size_t count) {
  json& runs = runs_of(record);
  for (size_t k = 0; k < runs.size() && count;)
    if (runs[k]["role"] == role) {
      runs.erase(k);
      --count;
    } else {
      ++k;
    }
}

std::string calibrate_failure(const Shapes& shapes, const json& record) {
  try {
    calibrate(shapes, record);
  } catch (const ModelError& e) {
    return e.what();
  }
  return "";
}

// ---- Prediction

// Crowbar u2 w1 t2 (w, u, uw, u^2) rising, u1 w1 t1 (w, u) falling; Miller u1 w1 t2 (w, u, uw)
Shapes prediction_shapes() {
  Shapes shapes;
  shapes.crowbar_rise = {Form{2, 1, 2, 3e-15}, {-0.7, 0.4, 0.05, 0.03}};
  shapes.crowbar_fall = {Form{1, 1, 1, 1e-15}, {-0.5, 0.6}};
  shapes.miller_rise = {Form{1, 1, 2, 3e-15}, {-0.4, 0.3, 0.1}};
  shapes.miller_fall = {Form{1, 1, 1, 3e-15}, {-0.2, 0.1}};
  shapes.ds_choice = "output_edge";
  shapes.range = {1e-11, 1.5e-9, 5e-16, 1.4e-13};
  return shapes;
}

// A rising output driven by Y, with an inner stage X that falls
EventModel prediction_event() {
  EventModel event;
  event.cell = "sky130_fd_sc_hd__test_1";
  event.id = "A:fall";
  event.input = "A";
  event.output = "Y";
  event.output_rise = true;
  event.ds = 2.0;
  event.vdd = 1.8;
  event.q_state = 1e-15;

  StageModel output;
  output.output = "Y";
  output.output_rise = true;
  output.amplitude = 2e-15;
  output.log_shift = -0.3;

  StageModel inner;
  inner.output = "X";
  inner.output_rise = false;
  inner.drives_output = false;
  inner.amplitude = 5e-16;
  inner.pin_slews = {1.25e-11, 2e-10, 1.2e-9};
  inner.input_slews = {3e-11, 1.5e-10, 9e-10};
  event.stages = {output, inner};

  event.miller.slews = {1.25e-11, 2e-10, 1.2e-9};
  event.miller.charges = {4e-16, 3e-16, 2.5e-16};
  event.miller.profile_load = 6e-15;
  event.miller.floor = 1e-16;
  event.miller.log_shift = 0.4;
  return event;
}

void expect_relative(double got, double want, double tolerance, const std::string& what) {
  EXPECT_NEAR(got, want, tolerance * std::fabs(want)) << what;
}

std::string event_failure(const json& j) {
  try {
    event_from_json(j);
  } catch (const ModelError& e) {
    return e.what();
  }
  return "";
}

CrossScore score(Contributor contributor, const Form& form, const std::string& ds_choice, double p90) {
  CrossScore s;
  s.contributor = contributor;
  s.form = form;
  s.ds_choice = ds_choice;
  s.p90 = p90;
  return s;
}

}  // namespace

// ---- Form

TEST(Record, Monomials) {
  std::vector<std::pair<int, int>> want = {{0, 1}, {0, 2}, {1, 0}, {1, 1}, {1, 2}, {2, 0}, {2, 1}};
  EXPECT_EQ(monomials(Form{2, 2, 3, 3e-15}), want);

  want = {{0, 1}, {1, 0}};
  EXPECT_EQ(monomials(Form{1, 1, 1, 1e-15}), want);
  EXPECT_TRUE(monomials(Form{0, 0, 0, 1e-15}).empty());
}

// ---- Fit

TEST(Record, FitRecoversShape) {
  Shape shape = fit_shape(synthetic_tables(), true, kFitForm, Contributor::Crowbar);
  EXPECT_TRUE(shape.form == kFitForm);
  ASSERT_EQ(shape.coefficients.size(), kFitCoefficients.size());
  EXPECT_LT(coefficient_error(shape), 1e-8);
}

// A wild value just under 1e-4 of its own table's greatest is left out; just over, it spoils the fit.
TEST(Record, FitLeavesOutTinyPoints) {
  for (size_t wild : {0, 1}) {
    SCOPED_TRACE("wild point in table " + std::to_string(wild));
    for (bool reversed : {false, true}) {
      std::vector<TrainingTable> tables = synthetic_tables();
      double peak = greatest(tables[wild]);

      tables[wild].q[0][4] = 0.99e-4 * peak;
      std::vector<TrainingTable> ordered = tables;
      if (reversed) std::swap(ordered[0], ordered[1]);
      EXPECT_LT(coefficient_error(fit_shape(ordered, true, kFitForm, Contributor::Crowbar)), 1e-8);

      tables[wild].q[0][4] = 1.01e-4 * peak;
      ordered = tables;
      if (reversed) std::swap(ordered[0], ordered[1]);
      EXPECT_GT(coefficient_error(fit_shape(ordered, true, kFitForm, Contributor::Crowbar)), 1e-3);
    }
  }
}

// u1 w1 t1 and one constant are three unknowns, fixed by three of a 2x2 table's points
TEST(Record, FitNeedsEnoughPoints) {
  const Form form{1, 1, 1, 3e-15};
  auto table = [&]() {
    TrainingTable t;
    t.cell = "sky130_fd_sc_hd__inv_1";
    t.event = "A:fall";
    t.output_rise = true;
    t.slews = {1e-10, 1e-9};
    t.loads = {3e-15, 3e-14};
    for (double slew : t.slews) {
      std::vector<double> row;
      for (double load : t.loads)
        row.push_back(1e-15 * std::exp(0.5 * std::log(slew / 1e-9) - 0.8 * std::log(load / 1e-15 + 3)));
      t.q.push_back(row);
    }
    return t;
  };

  TrainingTable three = table();
  three.q[0][1] = 1e-30;
  Shape shape = fit_shape({three}, true, form, Contributor::Crowbar);
  ASSERT_EQ(shape.coefficients.size(), 2u);
  EXPECT_NEAR(shape.coefficients[0], -0.8, 1e-8);
  EXPECT_NEAR(shape.coefficients[1], 0.5, 1e-8);

  TrainingTable two = three;
  two.q[1][1] = 1e-30;
  EXPECT_THROW(fit_shape({two}, true, form, Contributor::Crowbar), FitError);
}

TEST(Record, FitRefusesMissingEdge) {
  std::vector<TrainingTable> rising = synthetic_tables();
  rising.pop_back();
  EXPECT_THROW(fit_shape(rising, false, kFitForm, Contributor::Miller), FitError);
  EXPECT_THROW(fit_shape({}, true, kFitForm, Contributor::Crowbar), FitError);

  std::vector<TrainingTable> empty = {synthetic_table("sky130_fd_sc_hd__inv_1", 1.0, 0.0)};
  for (auto& row : empty[0].q)
    for (double& q : row) q = 0;
  EXPECT_THROW(fit_shape(empty, true, kFitForm, Contributor::Crowbar), FitError);
}

// ---- Grid against the range

TEST(Record, GridAtRangeEnds) {
  const Range range{1e-11, 1.5e-9, 5e-16, 1.4e-13};
  const double ds = 7.5;
  EXPECT_EQ(grid_failure(range, {1e-11, 2e-10, 1.5e-9}, {5e-16 * ds, 1.4e-13 * ds}, ds), "");
  EXPECT_EQ(grid_failure(range, {1e-11 * 0.9991, 1.5e-9 * 1.0009}, {5e-16 * ds * 0.9991, 1.4e-13 * ds * 1.0009}, ds),
            "");
}

TEST(Record, GridPastRange) {
  const Range range{1e-11, 1.5e-9, 5e-16, 1.4e-13};
  const double ds = 7.5;
  const std::vector<double> slews = {1e-11, 1.5e-9}, loads = {5e-16 * ds, 1.4e-13 * ds};
  EXPECT_EQ(grid_failure(range, {1e-11 * 0.998, 1.5e-9}, loads, ds), "range");
  EXPECT_EQ(grid_failure(range, {1e-11, 1.5e-9 * 1.002}, loads, ds), "range");
  EXPECT_EQ(grid_failure(range, slews, {5e-16 * ds * 0.998, 1.4e-13 * ds}, ds), "range");
  EXPECT_EQ(grid_failure(range, slews, {5e-16 * ds, 1.4e-13 * ds * 1.002}, ds), "range");

  // The loads are inside the range a unit of DS 1, not of 7.5.
  EXPECT_EQ(grid_failure(range, slews, {5e-16, 1.4e-13}, ds), "range");
}

TEST(Record, GridNotAnIndex) {
  const Range range{1e-11, 1.5e-9, 5e-16, 1.4e-13};
  const std::vector<double> slews = {1e-11, 1.5e-9}, loads = {5e-16, 1.4e-13};
  EXPECT_EQ(grid_failure(range, {}, loads, 1), "model");
  EXPECT_EQ(grid_failure(range, slews, {}, 1), "model");
  EXPECT_EQ(grid_failure(range, {1.5e-9, 1e-11}, loads, 1), "model");
  EXPECT_EQ(grid_failure(range, slews, {1.4e-13, 5e-16}, 1), "model");
  EXPECT_EQ(grid_failure(range, {1e-10, 1e-10}, loads, 1), "model");
  EXPECT_EQ(grid_failure(range, {-1e-10, 1e-9}, loads, 1), "model");
  EXPECT_EQ(grid_failure(range, slews, {0, 1e-14}, 1), "model");
  EXPECT_EQ(grid_failure(range, {1e-10, NAN}, loads, 1), "model");
}

// ---- Calibration

TEST(Record, CalibrateRecoversTruth) {
  Shapes shapes = calibration_shapes();
  Truth truth;
  std::vector<EventModel> events = calibrate(shapes, nominal_record(shapes, truth));
  ASSERT_EQ(events.size(), 1u);
  const EventModel& event = events[0];
  EXPECT_EQ(event.cell, "sky130_fd_sc_hd__test_1");
  EXPECT_EQ(event.id, "A:fall");
  EXPECT_TRUE(event.output_rise);
  EXPECT_EQ(event.ds, kDriveStrength);
  EXPECT_EQ(event.vdd, 1.8);
  EXPECT_EQ(event.q_state, 1e-15);

  ASSERT_EQ(event.stages.size(), 1u);
  const StageModel& stage = event.stages[0];
  EXPECT_EQ(stage.output, "Y");
  EXPECT_TRUE(stage.output_rise);
  EXPECT_TRUE(stage.drives_output);
  EXPECT_TRUE(stage.pin_slews.empty());
  EXPECT_FALSE(stage.at_bound);
  expect_relative(stage.amplitude, truth.amplitude, 1e-9, "amplitude");
  EXPECT_NEAR(stage.log_shift, truth.shift, 1e-9);

  const MillerModel& miller = event.miller;
  EXPECT_EQ(miller.slews, (std::array<double, 3>{1.25e-11, 2e-10, 1.2e-9}));
  EXPECT_EQ(miller.profile_load, 3e-15);
  for (int k = 0; k < 3; ++k) expect_relative(miller.charges[k], truth.profile[k], 1e-12, "profile");
  EXPECT_FALSE(miller.at_bound);
  EXPECT_NEAR(miller.log_shift, truth.miller_shift, 1e-9);
  expect_relative(miller.floor, truth.floor, 1e-9, "floor");
}

TEST(Record, CalibrateHoldsShiftAtBound) {
  Shapes shapes = calibration_shapes();
  for (double shift : {2.05, -2.05}) {
    SCOPED_TRACE("shift " + std::to_string(shift));
    Truth truth;
    truth.shift = shift;
    const StageModel stage = calibrate(shapes, nominal_record(shapes, truth))[0].stages[0];
    double bound = std::copysign(kShiftBound, shift);
    EXPECT_TRUE(stage.at_bound);
    EXPECT_EQ(stage.log_shift, bound);
    double q_nominal = truth.amplitude * std::exp(shapes.crowbar_rise(1.2e-9, 1.5e-15, shift));
    expect_relative(stage.amplitude, q_nominal / std::exp(shapes.crowbar_rise(1.2e-9, 1.5e-15, bound)), 1e-12,
                    "amplitude");
  }

  for (double shift : {1.95, -1.95}) {
    SCOPED_TRACE("shift " + std::to_string(shift));
    Truth truth;
    truth.shift = shift;
    const StageModel stage = calibrate(shapes, nominal_record(shapes, truth))[0].stages[0];
    EXPECT_FALSE(stage.at_bound);
    EXPECT_NEAR(stage.log_shift, shift, 1e-9);
  }
}

// The crowbar here grows with load, so the solve's function rises through a root that falls exactly
// on the scan point at ln lambda = -1.
TEST(Record, CalibrateShiftOnScanPoint) {
  Shapes shapes = calibration_shapes();
  shapes.crowbar_rise.coefficients = {0.7, 0.4, 0.05};
  double difference = shapes.crowbar_rise(1.2e-9, 3e-15 / kDriveStrength, -1.0) -
                      shapes.crowbar_rise(1.2e-9, 2.5e-14 / kDriveStrength, -1.0);
  double nominal = 1e-15, slow = nominal / std::exp(difference);
  for (int k = 0; k < 64 && std::log(nominal / slow) != difference; ++k)
    slow = std::nextafter(slow, std::log(nominal / slow) > difference ? INFINITY : 0.0);
  ASSERT_EQ(std::log(nominal / slow), difference);

  json record = nominal_record(shapes, Truth{});
  runs_of(record)[0]["stages"][0]["q_xc"] = nominal;
  runs_of(record)[1]["stages"][0]["q_xc"] = slow;
  const StageModel stage = calibrate(shapes, record)[0].stages[0];
  EXPECT_FALSE(stage.at_bound);
  EXPECT_NEAR(stage.log_shift, -1.0, 1e-9);
}

TEST(Record, CalibrateNeedsMidRun) {
  Shapes shapes = calibration_shapes();
  json record = nominal_record(shapes, Truth{});
  drop_runs(record, "mid", 1);
  std::string failure = calibrate_failure(shapes, record);
  EXPECT_NE(failure.find("sky130_fd_sc_hd__test_1 A:fall"), std::string::npos) << failure;
  EXPECT_NE(failure.find("mid"), std::string::npos) << failure;
}

TEST(Record, CalibrateNeedsTwoFastRuns) {
  Shapes shapes = calibration_shapes();
  json record = nominal_record(shapes, Truth{});
  drop_runs(record, "fast", 1);
  EXPECT_NE(calibrate_failure(shapes, record), "");

  record = nominal_record(shapes, Truth{});
  runs_of(record).push_back(runs_of(record)[3]);
  EXPECT_NE(calibrate_failure(shapes, record), "");
}

TEST(Record, CalibrateRefusesGarbled) {
  Shapes shapes = calibration_shapes();
  const json good = nominal_record(shapes, Truth{});
  EXPECT_EQ(calibrate_failure(shapes, good), "");

  std::vector<std::pair<std::string, std::function<void(json&)>>> cases = {
      {"vdd a string", [](json& r) { r["vdd"] = "1.8"; }},
      {"no q_state", [](json& r) { r["events"][0].erase("q_state"); }},
      {"no DS of the choice", [](json& r) { r["events"][0]["ds"].erase("output_edge"); }},
      {"run load zero", [](json& r) { runs_of(r)[1]["load"] = 0.0; }},
      {"q_m a string", [](json& r) { runs_of(r)[2]["q_m"] = "3e-16"; }},
      {"stage missing from the slow run", [](json& r) { runs_of(r)[1]["stages"][0]["output"] = "Z"; }},
      {"input slew zero", [](json& r) { runs_of(r)[0]["stages"][0]["timing"]["input"]["t80"] = 0.0; }},
      {"no timing", [](json& r) { runs_of(r)[0]["stages"][0].erase("timing"); }},
      {"profile not at one load", [](json& r) { runs_of(r)[2]["load"] = 4e-15; }},
  };
  for (auto& [label, spoil] : cases) {
    SCOPED_TRACE(label);
    json record = good;
    spoil(record);
    EXPECT_NE(calibrate_failure(shapes, record), "");
  }
}

TEST(Record, CalibrateZeroCrowbar) {
  Shapes shapes = calibration_shapes();
  json record = nominal_record(shapes, Truth{});
  for (json& run : runs_of(record)) run["stages"][0]["q_xc"] = 0.0;
  const EventModel event = calibrate(shapes, record)[0];
  EXPECT_EQ(event.stages[0].amplitude, 0.0);
  EXPECT_EQ(predict(shapes, event, 3e-10, 1e-14).q_xc, 0.0);
}

// An inner stage keeps its input slew at the profile's three pin slews and reads its shape at kInnerLoad.
TEST(Record, CalibrateInnerStage) {
  Shapes shapes = calibration_shapes();
  json record = nominal_record(shapes, Truth{});
  const std::vector<double> input_slews = {8e-10, 9e-10, 1.6e-10, 4e-11, 5e-11};  // kRuns order
  for (size_t k = 0; k < kRuns.size(); ++k)
    runs_of(record)[k]["stages"].push_back(stage_json("X", false, "net1", input_slews[k], 3e-16 * (k + 1)));

  const EventModel event = calibrate(shapes, record)[0];
  ASSERT_EQ(event.stages.size(), 2u);
  const StageModel& inner = event.stages[1];
  EXPECT_EQ(inner.output, "X");
  EXPECT_FALSE(inner.output_rise);
  EXPECT_FALSE(inner.drives_output);
  EXPECT_EQ(inner.log_shift, 0.0);
  EXPECT_FALSE(inner.at_bound);
  EXPECT_EQ(inner.pin_slews, (std::vector<double>{1.25e-11, 2e-10, 1.2e-9}));
  EXPECT_EQ(inner.input_slews, (std::vector<double>{4e-11, 1.6e-10, 8e-10}));
  expect_relative(inner.amplitude, 3e-16 / std::exp(shapes.crowbar_fall(8e-10, kInnerLoad)), 1e-12, "amplitude");
}

// ---- Prediction

TEST(Record, PredictByHand) {
  const Shapes shapes = prediction_shapes();
  const EventModel event = prediction_event();
  const double slew = 5e-10, load = 2e-14;
  Charges charges = predict(shapes, event, slew, load);

  // Output stage: L / DS = 10 fF, shifted by exp(-0.3)
  double u = std::log(0.5);
  double w = std::log(10 * std::exp(0.3) + 3);
  double output = 2e-15 * std::exp(-0.7 * w + 0.4 * u + 0.05 * u * w + 0.03 * u * u);

  // Inner stage: input slew in ln-ln between the pin's 0.2 ns and 1.2 ns, load 3 fF plus the 1 fF offset
  double t = std::log(2.5) / std::log(6.0);
  double input_slew = std::exp(std::log(1.5e-10) + t * (std::log(9e-10) - std::log(1.5e-10)));
  double inner = 5e-16 * std::exp(-0.5 * std::log(4.0) + 0.6 * std::log(input_slew / 1e-9));

  // Miller profile through ln 12.5 ps, ln 0.2 ns and ln 1.2 ns
  double x = std::log(slew), x0 = std::log(1.25e-11), x1 = std::log(2e-10), x2 = std::log(1.2e-9);
  double profile = 4e-16 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) +
                   3e-16 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)) +
                   2.5e-16 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));

  // Load ratio against 3 fF a unit of DS, both shifted by exp(0.4)
  double w_load = std::log(10 / std::exp(0.4) + 3), w_reference = std::log(3 / std::exp(0.4) + 3);
  double ratio = std::exp(-0.4 * (w_load - w_reference) + 0.1 * u * (w_load - w_reference));
  double miller = 1e-16 + (profile - 1e-16) * ratio;

  ASSERT_EQ(charges.stage_xc.size(), 2u);
  expect_relative(charges.stage_xc[0], output, 1e-12, "output stage");
  expect_relative(charges.stage_xc[1], inner, 1e-12, "inner stage");
  expect_relative(charges.q_xc, output + inner, 1e-12, "crowbar");
  expect_relative(charges.q_m, miller, 1e-12, "miller");
}

TEST(Record, PredictInnerLoad) {
  const Shapes shapes = prediction_shapes();
  const EventModel event = prediction_event();
  Charges light = predict(shapes, event, 5e-10, 2e-15), heavy = predict(shapes, event, 5e-10, 2e-13);
  EXPECT_EQ(light.stage_xc[1], heavy.stage_xc[1]);
  EXPECT_GT(light.stage_xc[0], heavy.stage_xc[0]);

  // At a pin slew of the record the inner stage sees the recorded input slew
  double at_mid = 5e-16 * std::exp(-0.5 * std::log(4.0) + 0.6 * std::log(0.15));
  expect_relative(predict(shapes, event, 2e-10, 1e-14).stage_xc[1], at_mid, 1e-12, "mid");
}

TEST(Record, EnergyClipsBelowZero) {
  EventModel event = prediction_event();
  const double vdd = 1.8, state = 1e-15;

  int clipped = 0;
  Charges crowbar_below{-2e-16, 5e-16, {}};
  EXPECT_DOUBLE_EQ(internal_energy(event, crowbar_below, &clipped), vdd * (state - 5e-16));
  EXPECT_EQ(clipped, 1);

  Charges miller_below{3e-16, -4e-16, {}};
  EXPECT_DOUBLE_EQ(internal_energy(event, miller_below, &clipped), vdd * (state + 3e-16));
  EXPECT_EQ(clipped, 2);

  Charges both_below{-3e-16, -7e-16, {}};
  EXPECT_DOUBLE_EQ(internal_energy(event, both_below, &clipped), vdd * state);
  EXPECT_EQ(clipped, 4);

  Charges neither{4e-16, 2e-16, {}};
  EXPECT_DOUBLE_EQ(internal_energy(event, neither, &clipped), vdd * (state + 4e-16 - 2e-16));
  EXPECT_EQ(clipped, 4);
  EXPECT_DOUBLE_EQ(internal_energy(event, miller_below), vdd * (state + 3e-16));
}

// ---- JSON

TEST(Record, JsonRoundTrip) {
  const EventModel event = prediction_event();
  json text = json::parse(to_json(event).dump());
  EventModel back = event_from_json(text);
  EXPECT_EQ(to_json(back), to_json(event));
  EXPECT_EQ(back.stages[1].input_slews, event.stages[1].input_slews);
  EXPECT_EQ(back.miller.charges, event.miller.charges);
  EXPECT_EQ(back.miller.floor, event.miller.floor);

  const Shapes shapes = prediction_shapes();
  Shape shape = shape_from_json(json::parse(to_json(shapes.crowbar_rise).dump()));
  EXPECT_TRUE(shape.form == shapes.crowbar_rise.form);
  EXPECT_EQ(shape.coefficients, shapes.crowbar_rise.coefficients);
}

TEST(Record, JsonRefusesGarbled) {
  const json good = to_json(prediction_event());
  ASSERT_EQ(event_failure(good), "");

  std::vector<std::pair<std::string, std::function<void(json&)>>> cases = {
      {"ds a string", [](json& j) { j["ds"] = "2"; }},
      {"amplitude a string", [](json& j) { j["stages"][0]["amplitude"] = "2e-15"; }},
      {"no vdd", [](json& j) { j.erase("vdd"); }},
      {"no miller", [](json& j) { j.erase("miller"); }},
      {"no floor", [](json& j) { j["miller"].erase("floor"); }},
      {"no input slews", [](json& j) { j["stages"][1].erase("input_slews"); }},
      {"profile of two runs",
       [](json& j) {
         j["miller"]["slews"].erase(2);
         j["miller"]["charges"].erase(2);
       }},
      {"profile slews descending", [](json& j) { j["miller"]["slews"] = {1.2e-9, 2e-10, 1.25e-11}; }},
      {"stage slews descending", [](json& j) { j["stages"][1]["pin_slews"] = {1.2e-9, 2e-10, 1.25e-11}; }},
      {"stage slews unpaired", [](json& j) { j["stages"][1]["input_slews"].erase(0); }},
      {"ds zero", [](json& j) { j["ds"] = 0.0; }},
      {"at_bound a number", [](json& j) { j["miller"]["at_bound"] = 0; }},
  };
  for (auto& [label, spoil] : cases) {
    SCOPED_TRACE(label);
    json j = good;
    spoil(j);
    EXPECT_NE(event_failure(j), "");
  }

  json shape = to_json(prediction_shapes().crowbar_rise);
  json short_shape = shape;
  short_shape["coefficients"].erase(0);
  EXPECT_THROW(shape_from_json(short_shape), ModelError);
  json text_coefficient = shape;
  text_coefficient["coefficients"][1] = "0.4";
  EXPECT_THROW(shape_from_json(text_coefficient), ModelError);
  json no_form = shape;
  no_form.erase("form");
  EXPECT_THROW(shape_from_json(no_form), ModelError);
  json half_degree = shape;
  half_degree["form"]["slew_degree"] = 1.5;
  EXPECT_THROW(shape_from_json(half_degree), ModelError);
}

// ---- Choice

TEST(Record, CandidateScoreTakesGreatest) {
  const Form form{3, 3, 4, 3e-15}, other{2, 2, 3, 3e-15};
  std::vector<CrossScore> scores = {score(Contributor::Crowbar, form, "output_edge", 0.1),
                                    score(Contributor::Crowbar, form, "output_edge", 0.3),
                                    score(Contributor::Miller, form, "output_edge", 0.9),
                                    score(Contributor::Crowbar, other, "output_edge", 0.8),
                                    score(Contributor::Crowbar, form, "weaker_network", 0.7)};
  EXPECT_EQ(candidate_score(scores, Contributor::Crowbar, form, "output_edge"), 0.3);
  std::swap(scores[0], scores[1]);
  EXPECT_EQ(candidate_score(scores, Contributor::Crowbar, form, "output_edge"), 0.3);
  EXPECT_EQ(candidate_score(scores, Contributor::Miller, form, "output_edge"), 0.9);

  EXPECT_THROW(candidate_score(scores, Contributor::Miller, other, "output_edge"), ModelError);
  EXPECT_THROW(candidate_score(scores, Contributor::Crowbar, form, "geometric_mean"), ModelError);
}

// Scores within kScoreTie of the best are a tie, kept by the earlier candidate; just past it, the later
// one wins; in both orders.
TEST(Record, ScoresTieWithinLastDigits) {
  EXPECT_TRUE(scores_better(0.177, HUGE_VAL));
  EXPECT_FALSE(scores_better(0.177 * (1 - 0.5e-9), 0.177));
  EXPECT_FALSE(scores_better(0.177, 0.177 * (1 - 0.5e-9)));
  EXPECT_TRUE(scores_better(0.177 * (1 - 2e-9), 0.177));
  EXPECT_FALSE(scores_better(0.177, 0.177 * (1 - 2e-9)));
  EXPECT_FALSE(scores_better(0.177, 0.177));
}
